* apamir_amp: the whole Apamir amplifier with the divider's top (DIVT) brought out as a port, so that
* the aol and stability benches can put their loop probe between OUT and DIVT. apamir is this block with
* DIVT tied to OUT. OUT = REF + 20 (INP - INN) (Apamir specification, sections 1 and 3).
*
* The leaf blocks (apamir_ctrl, apamir_bias, apamir_front, apamir_out, apamir_div, apamir_tg) are
* defined in their own files; the sign-off command supplies them to every bench.
*
* Nets: the IREF pin is the PB line (the bias diode's drain and the lower gate line of every pMOS
* QFG-SC source); QP: quasi-floating upper gate line; QN: the load's quasi-floating node; ON, ENB,
* QSET, QSETB, NON.., TON.., ION..: logic (apamir_ctrl); TDONE, TEMPTY: timer; G1P, G1N: pair 1
* gates; FB: divider tap; A, B: load diode and gain nodes; ICOPY: tail-copy drain.
*
* Ports: VDD VSS INP INN REF OUT DIVT IREF EN TM_OFS TM_ITAIL ITEST
.subckt apamir_amp VDD VSS INP INN REF OUT DIVT IREF EN TM_OFS TM_ITAIL ITEST
Xctrl EN TM_OFS TM_ITAIL TDONE TEMPTY ON ENB QSET QSETB NON NONB TON TONB ION IONB VDD VSS apamir_ctrl
Xbias VDD VSS IREF ON ENB QSET QSETB QP QN TDONE TEMPTY apamir_bias
Xfront VDD VSS IREF QP QN G1P G1N FB REF A B ICOPY apamir_front
Xout VDD VSS IREF B OUT ENB apamir_out
Xdiv DIVT FB REF VSS apamir_div
* tg n: INP to G1P in normal mode; tg t: INN to G1P in offset mode (break before make in the logic)
Xtgn INP G1P NON NONB VDD VSS apamir_tg
Xtgt INN G1P TON TONB VDD VSS apamir_tg
* tg d: INN to G1N, always on, the same series device and leakage as G1P sees
Xtgd INN G1N VDD VSS VDD VSS apamir_tg
* tg i: tail copy to ITEST with TM_ITAIL while running
Xtgi ICOPY ITEST ION IONB VDD VSS apamir_tg
* wire estimates (plain C): the pair 1 gate lines and the long bias lines between blocks
CW1 G1P VSS 10f
CW2 G1N VSS 10f
CW3 IREF VSS 50f
CW4 QP VSS 30f
CW5 QN VSS 10f
CW6 B VSS 20f
CW7 ICOPY VSS 10f
.ends apamir_amp
