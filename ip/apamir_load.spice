* apamir_load: the folded QFG-SC mirror load of Apamir (sub-block of apamir_front).
* Review finding R1: the input pairs drain into the mirror's midpoints XA, XB (about 0.24 V), not
* into its diode node, so pair 1 keeps its drain-source voltage at INN = 0 V.
*
* Fold sources FA, FB: pMOS QFG-SC (PB/QP), 0.5 uA each, into A and B: two lower units a source
* (W=10 L=10, separate instances: their mismatch is referred to the input through gm/I, about
* 0.2 mV sigma) and one upper device W=4 L=0.3.
*
* nMOS QFG-SC mirror. Lower devices M5A (drain XA) and M5B (drain XB), gate A, 1.5 uA each (0.5 uA
* fold + 1.0 uA from the pairs): each a series stack of 16 segments W=5 L=1.5 (W/L 0.21 in all,
* 120 um2, sigma(VT) 0.36 mV; strong inversion, gm/I about 8/V, so that their mismatch referred to
* the input, sigma(dVT) gm5/gm1, stays near 0.6 mV). A stack of short segments is used, not one long
* device: the segments' halo implants keep VGS at 0.38-0.48 V, so A stays 0.13 V or more above the
* midpoint at ff_hot, where a single L=10 device gives only 0.35 V and leaves the upper device no
* headroom. Every L within the models' 0.13-10 um (review finding R12).
* Upper devices M6A (A to XA) and M6B (B to XB): W=4 L=1, 0.5 uA, weak inversion (saturated at
* 4 UT), gm6 ro6 about 23, small gates (about 0.1 pA of tunnelling into QN). Their shared gate QN is
* the quasi-floating node: coupled to A through CQN, its DC set by the set switch in apamir_qset to
* the level VQN, so that XA and XB sit where the lower stacks saturate.
* CQN 2 pF (cap_cmim 36.5 x 36.5 um): QN carries about 0.15 pF of gates, junctions and wire, so the
* coupling to A is 0.93 (at least 0.9).
*
* Ports: VDD, VSS; PB, QP: pMOS bias lines; QN: the quasi-floating node (its set switch is outside);
*        A: diode node; B: gain node (to apamir_out); XA, XB: midpoints (from apamir_dda).
.subckt apamir_load VDD VSS PB QP QN A B XA XB
* fold source into A
XFAL1 XFA PB VDD VDD sg13_lv_pmos w=10u l=10u
XFAL2 XFA PB VDD VDD sg13_lv_pmos w=10u l=10u
XFAU A QP XFA VDD sg13_lv_pmos w=4u l=0.3u
* fold source into B
XFBL1 XFB PB VDD VDD sg13_lv_pmos w=10u l=10u
XFBL2 XFB PB VDD VDD sg13_lv_pmos w=10u l=10u
XFBU B QP XFB VDD sg13_lv_pmos w=4u l=0.3u
* upper devices, gates on the quasi-floating node QN
XM6A1 A QN M6A_1 VSS sg13_lv_nmos w=4u l=0.5u
XM6A2 M6A_1 QN M6A_2 VSS sg13_lv_nmos w=4u l=0.5u
XM6A3 M6A_2 QN XA VSS sg13_lv_nmos w=4u l=0.5u
XM6B1 B QN M6B_1 VSS sg13_lv_nmos w=4u l=0.5u
XM6B2 M6B_1 QN M6B_2 VSS sg13_lv_nmos w=4u l=0.5u
XM6B3 M6B_2 QN XB VSS sg13_lv_nmos w=4u l=0.5u
* the quasi-floating gate's coupling capacitor (top plate on QN)
XCQN QN A cap_cmim w=36.5u l=36.5u
* lower stack M5A, gate A, from XA to VSS
XM5A01 XA A M5A_1 VSS sg13_lv_nmos w=5u l=1.5u
XM5A02 M5A_1 A M5A_2 VSS sg13_lv_nmos w=5u l=1.5u
XM5A03 M5A_2 A M5A_3 VSS sg13_lv_nmos w=5u l=1.5u
XM5A04 M5A_3 A M5A_4 VSS sg13_lv_nmos w=5u l=1.5u
XM5A05 M5A_4 A M5A_5 VSS sg13_lv_nmos w=5u l=1.5u
XM5A06 M5A_5 A M5A_6 VSS sg13_lv_nmos w=5u l=1.5u
XM5A07 M5A_6 A M5A_7 VSS sg13_lv_nmos w=5u l=1.5u
XM5A08 M5A_7 A M5A_8 VSS sg13_lv_nmos w=5u l=1.5u
XM5A09 M5A_8 A M5A_9 VSS sg13_lv_nmos w=5u l=1.5u
XM5A10 M5A_9 A M5A_10 VSS sg13_lv_nmos w=5u l=1.5u
XM5A11 M5A_10 A M5A_11 VSS sg13_lv_nmos w=5u l=1.5u
XM5A12 M5A_11 A M5A_12 VSS sg13_lv_nmos w=5u l=1.5u
XM5A13 M5A_12 A M5A_13 VSS sg13_lv_nmos w=5u l=1.5u
XM5A14 M5A_13 A M5A_14 VSS sg13_lv_nmos w=5u l=1.5u
XM5A15 M5A_14 A M5A_15 VSS sg13_lv_nmos w=5u l=1.5u
XM5A16 M5A_15 A VSS VSS sg13_lv_nmos w=5u l=1.5u
* lower stack M5B, gate A, from XB to VSS
XM5B01 XB A M5B_1 VSS sg13_lv_nmos w=5u l=1.5u
XM5B02 M5B_1 A M5B_2 VSS sg13_lv_nmos w=5u l=1.5u
XM5B03 M5B_2 A M5B_3 VSS sg13_lv_nmos w=5u l=1.5u
XM5B04 M5B_3 A M5B_4 VSS sg13_lv_nmos w=5u l=1.5u
XM5B05 M5B_4 A M5B_5 VSS sg13_lv_nmos w=5u l=1.5u
XM5B06 M5B_5 A M5B_6 VSS sg13_lv_nmos w=5u l=1.5u
XM5B07 M5B_6 A M5B_7 VSS sg13_lv_nmos w=5u l=1.5u
XM5B08 M5B_7 A M5B_8 VSS sg13_lv_nmos w=5u l=1.5u
XM5B09 M5B_8 A M5B_9 VSS sg13_lv_nmos w=5u l=1.5u
XM5B10 M5B_9 A M5B_10 VSS sg13_lv_nmos w=5u l=1.5u
XM5B11 M5B_10 A M5B_11 VSS sg13_lv_nmos w=5u l=1.5u
XM5B12 M5B_11 A M5B_12 VSS sg13_lv_nmos w=5u l=1.5u
XM5B13 M5B_12 A M5B_13 VSS sg13_lv_nmos w=5u l=1.5u
XM5B14 M5B_13 A M5B_14 VSS sg13_lv_nmos w=5u l=1.5u
XM5B15 M5B_14 A M5B_15 VSS sg13_lv_nmos w=5u l=1.5u
XM5B16 M5B_15 A VSS VSS sg13_lv_nmos w=5u l=1.5u
.ends apamir_load
