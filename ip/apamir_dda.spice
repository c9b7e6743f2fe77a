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
* Eight W=12.5 L=10 units a device, within the models' flat width range (wider fingers read a
* threshold up to 0.13 V higher). Weak inversion, so gm follows the tail current. The n-wells
* sit on VDD: the body effect adds about 0.1 V of VSG at INN = 0, where pair 1 needs it above
* XA, and less at the top of the range, where the tail needs the room.
XM1A1 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1A2 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1A3 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1A4 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1A5 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1A6 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1A7 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1A8 XB G1P S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B1 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B2 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B3 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B4 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B5 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B6 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B7 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u
XM1B8 XA G1N S1 VDD sg13_lv_pmos w=12.5u l=10u

* PAIR 2
XM2A1 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2A2 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2A3 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2A4 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2A5 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2A6 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2A7 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2A8 XA FB S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B1 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B2 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B3 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B4 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B5 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B6 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B7 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u
XM2B8 XB REF S2 VDD sg13_lv_pmos w=12.5u l=10u

.ends apamir_dda
