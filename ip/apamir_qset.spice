.include apamir_timer.spice

* Half of the lower-stack replica: seventeen W=2 L=0.13 segments in series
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

* PB LEGS
* pMOS QFG-SC legs, W=10 L=10 lower unit at 0.25 uA
XLQL XLQ PB VDD VDD sg13_lv_pmos w=10u l=10u
XLQU VQN QP XLQ VDD sg13_lv_pmos w=2u l=0.3u     ; 0.25 uA into VQN
XLGL XLG PB VDD VDD sg13_lv_pmos w=2u l=10u
XLGU GR QP XLG VDD sg13_lv_pmos w=0.4u l=0.3u    ; 0.05 uA into GR
XLDL XLD PB VDD VDD sg13_lv_pmos w=2u l=10u
XLDU ND QP XLD VDD sg13_lv_pmos w=0.4u l=0.3u    ; 0.05 uA into the sink mirror ND
XLTL XLT PB VDD VDD sg13_lv_pmos w=0.8u l=10u
XLTU CT QP XLT VDD sg13_lv_pmos w=0.16u l=0.3u   ; 20 nA into the timer cap

* VQN LEVEL
* VQN = V(XQ) + VGS(MR6). XQ follows the lower stacks' saturation edge. MR6 is the load's M6
* at 2 times lower current density, so XA sits n UT ln 2 below XQ: 0.17 V at ss_cold to
* 0.22 V at ff_hot (extracted front), inside the window between the lower stacks' VDsat and pair 1's at INN = 0.
* Pair 1's VDS at INN = 0 then sits near its saturation edge, where the gm it gains with VDS as
* INN rises cancels the gm its body effect takes away (CMRR at sf_hot, doc/failures.md, item 33).
XMR6A VQN VQN MR6_1 VSS sg13_lv_nmos w=4u l=0.5u
XMR6B MR6_1 VQN MR6_2 VSS sg13_lv_nmos w=4u l=0.5u
XMR6C MR6_2 VQN XQ VSS sg13_lv_nmos w=4u l=0.5u
* TR is the wide top of the self-cascode replica, BR its lower-stack part at 0.3 uA
XTR1 GR GR TR_1 VSS sg13_lv_nmos w=5u l=0.13u
XTR2 TR_1 GR XQ VSS sg13_lv_nmos w=5u l=0.13u
XBR1 XQ GR BR_1 VSS apamir_nseg17
XBR2 BR_1 GR VSS VSS apamir_nseg17

* VQP LEVEL
* VQP = VDD - UT ln(1 + 24 x 6) - VSG(MUP): about 5 UT of margin for the lower pMOS units
XMP1 XPR GP VDD VDD sg13_lv_pmos w=4u l=2u
XMP2 GP GP XPR VDD sg13_lv_pmos w=4u l=2u m=24
XMUP VQP VQP XPR VDD sg13_lv_pmos w=2u l=0.3u    ; replica of the upper unit
* sink mirror
XMND ND ND VSS VSS sg13_lv_nmos w=1u l=10u
XMNQ VQP ND VSS VSS sg13_lv_nmos w=1u l=10u m=5
XMNG GP ND VSS VSS sg13_lv_nmos w=1u l=10u

* HOLD BIAS
* Replicas of the hold pMOS at about 1 nA. The hold pMOS then conducts about 0.5 nA either way,
* ten times the node's tunnelling leakage, so each QFG node holds its level at every corner.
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

* SET AND HOLD DEVICES
* Each QFG node has a set transmission gate (on while QSET is high) and a hold pMOS whose gate
* stays on the hold bias. The hold gates never switch: switching a set pMOS's gate from VSS onto
* HP or HN at the window's end dumped its charge onto those 1 nA nodes, and the simulator's
* Newton iterate ran off there for good (the kit's PSP has no voltage limiting; doc/failures.md,
* item 23). 0.1 pF on QSET and QSETB slows their edges to a few ns, which the steps follow.
* The nMOS of each set gate carries the set at ss_cold, where the levels lie near the pMOS
* threshold. L=2 for a low VT. W=0.3 is still about 150 kohm at ss_cold, a fraction of a us on
* QN, and its gate, at VDD through shutdown, tunnels a third of what W=1 did (13 nA at ff_hot).
XCQS QSET VSS cap_cmim w=8.2u l=8.2u
XCQSB QSETB VSS cap_cmim w=8.2u l=8.2u
XSNH QN HN VQN VQN sg13_lv_pmos w=0.5u l=1u
XSNP QN QSETB VQN VQN sg13_lv_pmos w=0.5u l=1u
XSNN VQN QSET QN VSS sg13_lv_nmos w=0.3u l=2u
XSPH QPS HP VQP VQP sg13_lv_pmos w=0.5u l=1u
XSPP QPS QSETB VQP VQP sg13_lv_pmos w=0.5u l=1u
XSPN VQP QSET QPS VSS sg13_lv_nmos w=0.3u l=2u
* About 1 Mohm in series with QP slows its rise at enable (tau 3.5 us), so CQP cannot push PB
* harder than the IREF sink's 1 uA and the pin stays within the rails
XRQP QPS QP VSS rhigh w=0.5u l=360u

* START-UP CLAMP
* At enable GR charges slowly from 0.05 uA while VQN's 0.25 uA meets only MR6, so without a
* clamp VQN and QN run to VDD for microseconds. The short nMOS dumps that excess into GR and is
* off in operation.
XCLA VQN VQN GR VSS sg13_lv_nmos w=0.5u l=0.13u

* SHUTDOWN
XSDQ VQN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSDP VQP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* GP to VDD while ON is low. With ND at VSS nothing else holds GP, which floated to about 0.55 V
* and let XMP1 pass several uA through XMUP into VQP, held at VSS by XSDP. L=0.5 keeps its off
* leakage into GP far below the 50 nA that XMNG sinks in operation.
XGPS GP ON VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* SET TIMER
Xtimer VDD VSS CT ENB TDONE TEMPTY apamir_timer

* WIRE ESTIMATES
CW1 VQN VSS 10f
CW2 VQP VSS 10f
CW3 GR VSS 3f
CW4 GP VSS 3f
CW5 ND VSS 5f
CW8 CT VSS 5f
CW9 QPS VSS 2f
.ends apamir_qset
