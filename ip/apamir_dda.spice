.subckt apamir_dda VDD VSS PB QP G1P G1N FB REF XA XB ICOPY

* TAIL 1
* Each tail is 1.0 uA from four strings of two W=16 L=8 units (W/L 1 a string, the PB diode's
* density) under one upper device. The weak-inversion pairs pass the ratio of the two tails to the
* gain one for one, so the lower devices carry 1024 um2 a tail and are drawn as separate units.
XT1A1 T1A PB VDD VDD sg13_lv_pmos w=16u l=8u
XT1A2 XT1 PB T1A VDD sg13_lv_pmos w=16u l=8u
XT1B1 T1B PB VDD VDD sg13_lv_pmos w=16u l=8u
XT1B2 XT1 PB T1B VDD sg13_lv_pmos w=16u l=8u
XT1C1 T1C PB VDD VDD sg13_lv_pmos w=16u l=8u
XT1C2 XT1 PB T1C VDD sg13_lv_pmos w=16u l=8u
XT1D1 T1D PB VDD VDD sg13_lv_pmos w=16u l=8u
XT1D2 XT1 PB T1D VDD sg13_lv_pmos w=16u l=8u
XT1U S1 QP XT1 VDD sg13_lv_pmos w=8u l=0.3u

* TAIL 2
XT2A1 T2A PB VDD VDD sg13_lv_pmos w=16u l=8u
XT2A2 XT2 PB T2A VDD sg13_lv_pmos w=16u l=8u
XT2B1 T2B PB VDD VDD sg13_lv_pmos w=16u l=8u
XT2B2 XT2 PB T2B VDD sg13_lv_pmos w=16u l=8u
XT2C1 T2C PB VDD VDD sg13_lv_pmos w=16u l=8u
XT2C2 XT2 PB T2C VDD sg13_lv_pmos w=16u l=8u
XT2D1 T2D PB VDD VDD sg13_lv_pmos w=16u l=8u
XT2D2 XT2 PB T2D VDD sg13_lv_pmos w=16u l=8u
XT2U S2 QP XT2 VDD sg13_lv_pmos w=8u l=0.3u

* TAIL COPY
* Carries 1.0 uA only while ICOPY is pulled low through the test switch
XTCA1 TCA PB VDD VDD sg13_lv_pmos w=16u l=8u
XTCA2 XTC PB TCA VDD sg13_lv_pmos w=16u l=8u
XTCB1 TCB PB VDD VDD sg13_lv_pmos w=16u l=8u
XTCB2 XTC PB TCB VDD sg13_lv_pmos w=16u l=8u
XTCC1 TCC PB VDD VDD sg13_lv_pmos w=16u l=8u
XTCC2 XTC PB TCC VDD sg13_lv_pmos w=16u l=8u
XTCD1 TCD PB VDD VDD sg13_lv_pmos w=16u l=8u
XTCD2 XTC PB TCD VDD sg13_lv_pmos w=16u l=8u
XTCU ICOPY QP XTC VDD sg13_lv_pmos w=8u l=0.3u

* PAIR 1
* Two W=100 L=10 units a device, 0.25 uA a unit: weak inversion, where gm follows the tail
* current and hardly depends on VDS. The units are wide because the pMOS VT rises with finger
* width: VSG is 0.34 V at ff_hot, enough for pair 1 above XA at INN = 0, and 0.44 V at ss 85 C,
* which still leaves the tail its room at INP = 0.335 V. Each pair sits in an n-well on its tail.
XM1A1 XB G1P S1 S1 sg13_lv_pmos w=100u l=10u
XM1A2 XB G1P S1 S1 sg13_lv_pmos w=100u l=10u
XM1B1 XA G1N S1 S1 sg13_lv_pmos w=100u l=10u
XM1B2 XA G1N S1 S1 sg13_lv_pmos w=100u l=10u

* PAIR 2
XM2A1 XA FB S2 S2 sg13_lv_pmos w=100u l=10u
XM2A2 XA FB S2 S2 sg13_lv_pmos w=100u l=10u
XM2B1 XB REF S2 S2 sg13_lv_pmos w=100u l=10u
XM2B2 XB REF S2 S2 sg13_lv_pmos w=100u l=10u

.ends apamir_dda
