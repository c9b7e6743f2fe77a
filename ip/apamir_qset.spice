* apamir_qset: the levels, hold bias and set switches of Apamir's quasi-floating gates, and the set
* timer (sub-block of apamir_bias). Apamir specification, sections 2 and 4.
*
* Each QFG node (QP for every pMOS QFG-SC, QN for the load) is tied to its level (VQP, VQN) while QSET is
* high: by a set pMOS whose source and n-well sit on the level line, with an nMOS beside it that closes
* in the set window only (review finding R3: at ss_cold the levels lie near the pMOS threshold, so the
* nMOS carries the set, VGS - VT >= 0.15 V there). After the window the nMOS is off and the set pMOS is
* held at the edge of conduction (review finding R11): its gate sits at the level minus the VSG of a
* replica pMOS carrying about 1 nA (replica twice as wide as the set pMOS, so the set pMOS conducts
* about 0.5 nA either way), ten times or more the node's leakage (gate tunnelling of the upper devices,
* tens of pA at ff_hot), so each node's DC is its level within a few mV at every corner.
* In shutdown (ENB high) VQN and VQP are pulled to VSS, so QN and QP sit at 0 V: at enable the pMOS
* upper devices start fully on and every PB leg conducts at once; the levels then build up and the set
* switches carry QP and QN with them. (Holding VQP at VDD in shutdown instead would leave the PB
* diode's upper device off at enable, with no current to build the levels from.)
*
* VQN: the level that puts the load's midpoints XA, XB at the saturation edge of the lower stacks:
*   VQN = V(XQ) + VGS of MR6 (a replica of the load's upper stack M6, W/4 at 0.25 uA: twice its current
*   density, so M6's VGS falls short of MR6's by about n UT ln 2 and XA, XB sit some 20-25 mV above the
*   lower stack's saturation edge rather than on it: headroom row, review findings R1 and R2).
*   XQ is the midpoint of a self-cascode replica of the lower stack: BR (16 segments W=2.5 L=1.5, the M5
*   segment type at about the M5 current density with 0.3 uA) under TR (4 segments W=10 L=1.5, forty
*   times its W/L, carrying 0.05 uA): the wide top device pushes BR to the edge of saturation, so
*   V(XQ) follows the lower stack's saturation voltage over process and temperature (0.19-0.24 V).
* VQP: the level that leaves the pMOS lower devices (W=10 L=10 units on PB) a saturation margin:
*   VQP = VDD - V(margin) - VSG of MUP (a replica of the upper unit W=2 L=0.3 at 0.25 uA). The margin
*   comes from a weak-inversion self-cascode MP1/MP2 (W/L ratio 24, current ratio 6): UT ln(1 + 24*6),
*   about 5 UT (0.108 V at -20 C, 0.155 V at 85 C): above the lower devices' weak-inversion VDsat of
*   about 3.9 UT (with the ratio 8 first drawn, they sat 2-5 mV above it).
*
* Ports: VDD, VSS; PB, QP: pMOS bias lines; ON: high while running; ENB: shutdown; QSET, QSETB: set
*        window; QN: the load's QFG node; VQN, VQP: levels (out, for probing); TDONE, TEMPTY: timer.
.include apamir_timer.spice
* Seventeen W=2 L=0.13 segments in series, half of the lower-stack replica
.subckt apamir_nseg17 D G S B
XN1 D G N1 B sg13_lv_nmos w=2u l=0.13u
XN2 N1 G N2 B sg13_lv_nmos w=2u l=0.13u
XN3 N2 G N3 B sg13_lv_nmos w=2u l=0.13u
XN4 N3 G N4 B sg13_lv_nmos w=2u l=0.13u
XN5 N4 G N5 B sg13_lv_nmos w=2u l=0.13u
XN6 N5 G N6 B sg13_lv_nmos w=2u l=0.13u
XN7 N6 G N7 B sg13_lv_nmos w=2u l=0.13u
XN8 N7 G N8 B sg13_lv_nmos w=2u l=0.13u
XN9 N8 G N9 B sg13_lv_nmos w=2u l=0.13u
XN10 N9 G N10 B sg13_lv_nmos w=2u l=0.13u
XN11 N10 G N11 B sg13_lv_nmos w=2u l=0.13u
XN12 N11 G N12 B sg13_lv_nmos w=2u l=0.13u
XN13 N12 G N13 B sg13_lv_nmos w=2u l=0.13u
XN14 N13 G N14 B sg13_lv_nmos w=2u l=0.13u
XN15 N14 G N15 B sg13_lv_nmos w=2u l=0.13u
XN16 N15 G N16 B sg13_lv_nmos w=2u l=0.13u
XN17 N16 G S B sg13_lv_nmos w=2u l=0.13u
.ends apamir_nseg17

.subckt apamir_qset VDD VSS PB QP ON ENB QSET QSETB QN VQN VQP TDONE TEMPTY
* ---- PB legs (pMOS QFG-SC, unit lower W=10 L=10 at 0.25 uA, upper W=2 L=0.3) ----
* 0.25 uA into VQN
XLQL XLQ PB VDD VDD sg13_lv_pmos w=10u l=10u
XLQU VQN QP XLQ VDD sg13_lv_pmos w=2u l=0.3u
* 0.05 uA into GR (lower W=2: one fifth of a unit)
XLGL XLG PB VDD VDD sg13_lv_pmos w=2u l=10u
XLGU GR QP XLG VDD sg13_lv_pmos w=0.4u l=0.3u
* 0.05 uA into the nMOS mirror diode ND (sinks of the VQP branch and the hold replicas)
XLDL XLD PB VDD VDD sg13_lv_pmos w=2u l=10u
XLDU ND QP XLD VDD sg13_lv_pmos w=0.4u l=0.3u
* 20 nA into the timer cap (lower W=0.8: 0.08 of a unit)
XLTL XLT PB VDD VDD sg13_lv_pmos w=0.8u l=10u
XLTU CT QP XLT VDD sg13_lv_pmos w=0.16u l=0.3u
* ---- VQN generator ----
* MR6: replica of the load's upper stack (3 segments W=4 L=0.5 at 0.5 uA), here W=1 at 0.25 uA
XMR6A VQN VQN MR6_1 VSS sg13_lv_nmos w=7u l=0.5u
XMR6B MR6_1 VQN MR6_2 VSS sg13_lv_nmos w=7u l=0.5u
XMR6C MR6_2 VQN XQ VSS sg13_lv_nmos w=7u l=0.5u
* TR: wide top of the self-cascode replica (gate = drain = GR)
XTR1 GR GR TR_1 VSS sg13_lv_nmos w=5u l=0.13u
XTR2 TR_1 GR XQ VSS sg13_lv_nmos w=5u l=0.13u
* BR: the lower-stack replica, 0.3 uA (0.25 through MR6, 0.05 through TR)
XBR1 XQ GR BR_1 VSS apamir_nseg17
XBR2 BR_1 GR VSS VSS apamir_nseg17
* ---- VQP generator ----
* MP1/MP2: weak-inversion self-cascode, margin VDD - V(XPR) = UT ln(1 + (W/L ratio 24)(I ratio 6))
XMP1 XPR GP VDD VDD sg13_lv_pmos w=4u l=2u
XMP2 GP GP XPR VDD sg13_lv_pmos w=4u l=2u m=24
* MUP: replica of the upper unit (W=2 L=0.3 at 0.25 uA), gate = drain = VQP
XMUP VQP VQP XPR VDD sg13_lv_pmos w=2u l=0.3u
* sinks from the nMOS mirror ND (diode W=1 L=10 at 0.05 uA): 0.25 uA from VQP, 0.05 uA from GP
XMND ND ND VSS VSS sg13_lv_nmos w=1u l=10u
XMNQ VQP ND VSS VSS sg13_lv_nmos w=1u l=10u m=5
XMNG GP ND VSS VSS sg13_lv_nmos w=1u l=10u
* ---- hold replicas: pMOS on each level, about 1 nA from a 1:50 stacked sink on ND ----
XHRP HP HP VQP VQP sg13_lv_pmos w=1u l=1u
XHSP1 HP ND HSP_1 VSS sg13_lv_nmos w=0.5u l=10u
XHSP2 HSP_1 ND HSP_2 VSS sg13_lv_nmos w=0.5u l=10u
XHSP3 HSP_2 ND HSP_3 VSS sg13_lv_nmos w=0.5u l=10u
XHSP4 HSP_3 ND VSS VSS sg13_lv_nmos w=0.5u l=10u
XHRN HN HN VQN VQN sg13_lv_pmos w=1u l=1u
XHSN1 HN ND HSN_1 VSS sg13_lv_nmos w=0.5u l=10u
XHSN2 HSN_1 ND HSN_2 VSS sg13_lv_nmos w=0.5u l=10u
XHSN3 HSN_2 ND HSN_3 VSS sg13_lv_nmos w=0.5u l=10u
XHSN4 HSN_3 ND VSS VSS sg13_lv_nmos w=0.5u l=10u
* ---- set-pMOS gate lines: VSS while QSET (set), the hold bias otherwise ----
XSGP1 SGP QSET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSGP2 SGP QSETB HP VSS sg13_lv_nmos w=0.5u l=0.13u
XSGN1 SGN QSET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSGN2 SGN QSETB HN VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- set switches ----
* QN: pMOS (source and n-well on VQN, W=0.5 L=1: half the replica) and the set-window nMOS
*     (long L=2 for a low threshold: VGS - VT about 0.3 V at ss_cold with VQN 0.57 V and VDD 1.08 V)
XSNP QN SGN VQN VQN sg13_lv_pmos w=0.5u l=1u
XSNN VQN QSET QN VSS sg13_lv_nmos w=1u l=2u
* QP: the same on VQP (VQP 0.5-0.9 V; nMOS VGS - VT about 0.2 V at ss_cold)
XSPP QPS SGP VQP VQP sg13_lv_pmos w=0.5u l=1u
XSPN VQP QSET QPS VSS sg13_lv_nmos w=1u l=2u
* RQP: about 1 Mohm (rhigh 0.5 x 360 um) between the set switches and QP. With QP's 3.3 pF it slows
* QP's rise at enable to tau 3.5 us (window 40 us or more: > 10 tau), so CQP's push on PB stays under
* the IREF sink's 1 uA and the IREF pin stays within the rails (review finding R14). The hold's
* 0.5 nA drops 0.5 mV across it.
XRQP QPS QP VSS rhigh w=0.5u l=360u
* ---- start-up clamp: VQN to GR ----
* At enable GR charges from only 0.05 uA into about 0.9 pF of TR and BR gates, while VQN's 0.25 uA
* meets only MR6: without the clamp VQN (and QN through the set switches) ran to VDD for 3 us and
* drove the load's stacks hard on. The short nMOS diode (highest VT of the lv nMOS) dumps VQN's
* excess into GR; in operation it sees VQN - GR of about 0.14 V, far below its threshold.
XCLA VQN VQN GR VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- shutdown: levels to VSS ----
XSDQ VQN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSDP VQP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ---- set timer ----
Xtimer VDD VSS CT ENB TDONE TEMPTY apamir_timer
* wire estimates (plain C)
CW1 VQN VSS 10f
CW2 VQP VSS 10f
CW3 GR VSS 3f
CW4 GP VSS 3f
CW5 ND VSS 5f
CW6 SGN VSS 3f
CW7 SGP VSS 3f
CW8 CT VSS 5f
CW9 QPS VSS 2f
.ends apamir_qset
