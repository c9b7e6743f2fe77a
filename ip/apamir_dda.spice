* apamir_dda: differential-difference input stage of Apamir (sub-block of apamir_front).
* Apamir specification, section 3: two matched pMOS pairs, one on the shunt (pair 1: G1P, G1N) and
* one on the feedback tap against the reference (pair 2: FB, REF). Both pairs fold into the load's
* midpoints: XA takes M1B (G1N) and M2A (FB), XB takes M1A (G1P) and M2B (REF), so pair 2 subtracts
* and the loop holds FB - REF = G1P - G1N.
*
* Tails T1, T2 and the tail copy TC are pMOS QFG-SC sources on PB (lower gates) and QP (the
* quasi-floating upper gate line). Unit of the pMOS QFG-SC family (0.25 uA, shared with apamir_bias
* and apamir_load): lower W=10 L=10 (weak-moderate inversion, saturated at the 0.1-0.15 V that the
* QP level leaves it), upper W=2 L=0.3 (weak inversion, small gate: little tunnelling into QP).
* A tail is 4 lower units (separate instances, so that each draws its own mismatch and the tails can
* be laid out as a common-centroid array; sigma(VT) 0.11 mV a tail) and one upper W=8.
*
* Pairs: W=8 L=8 (64 um2 a device, sigma(VT) 0.28 mV), 0.5 uA a device: moderate inversion,
* |VGS| 0.35 V (ff_hot) to 0.50 V (ss_cold), which keeps pair 1 above the load's midpoints at INN 0
* and leaves the tail 0.2 V under VDD 1.08 V at INP 0.335 V. Each pair sits in its own n-well tied
* to its tail node (S1, S2): no body effect, both pairs alike at any common mode.
*
* Ports: VDD, VSS, PB, QP: supplies and bias lines; G1P, G1N: pair 1 gates; FB, REF: pair 2 gates;
*        XA, XB: drains into the load's midpoints; ICOPY: drain of the 1:1 tail copy.
.subckt apamir_dda VDD VSS PB QP G1P G1N FB REF XA XB ICOPY
* tail 1 (1.0 uA): four lower units into midpoint XT1, upper device into S1
XT1L1 XT1 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT1L2 XT1 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT1L3 XT1 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT1L4 XT1 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT1U S1 QP XT1 VDD sg13_lv_pmos w=8u l=0.3u
* tail 2 (1.0 uA), the same
XT2L1 XT2 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT2L2 XT2 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT2L3 XT2 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT2L4 XT2 PB VDD VDD sg13_lv_pmos w=10u l=10u
XT2U S2 QP XT2 VDD sg13_lv_pmos w=8u l=0.3u
* tail copy (1.0 uA when ICOPY is held low enough; no current while ICOPY floats up)
XTCL1 XTC PB VDD VDD sg13_lv_pmos w=10u l=10u
XTCL2 XTC PB VDD VDD sg13_lv_pmos w=10u l=10u
XTCL3 XTC PB VDD VDD sg13_lv_pmos w=10u l=10u
XTCL4 XTC PB VDD VDD sg13_lv_pmos w=10u l=10u
XTCU ICOPY QP XTC VDD sg13_lv_pmos w=8u l=0.3u
* pair 1: the shunt
XM1A XB G1P S1 S1 sg13_lv_pmos w=5u l=10u
XM1B XA G1N S1 S1 sg13_lv_pmos w=5u l=10u
* pair 2: feedback tap against the reference
XM2A XA FB S2 S2 sg13_lv_pmos w=5u l=10u
XM2B XB REF S2 S2 sg13_lv_pmos w=5u l=10u
.ends apamir_dda
