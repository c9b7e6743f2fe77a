.subckt apamir_amp VDD VSS INP INN REF OUT DIVT IREF EN TM_OFS TM_ITAIL ITEST
* DIVT, the divider's top, is a port so that the loop benches can break the loop at OUT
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
* WIRE ESTIMATES
* The pair 1 gate lines and the long bias lines between blocks
CW1 G1P VSS 10f
CW2 G1N VSS 10f
CW3 IREF VSS 50f
CW4 QP VSS 30f
CW5 QN VSS 10f
CW6 B VSS 20f
CW7 ICOPY VSS 10f
* Logic nets between the control, the timer and the switches
CW8 TEMPTY VSS 5f
CW9 TDONE VSS 5f
CW10 ON VSS 5f
CW11 ENB VSS 5f
CW12 QSET VSS 5f
CW13 QSETB VSS 5f
CW14 NON VSS 5f
CW15 NONB VSS 5f
CW16 TON VSS 5f
CW17 TONB VSS 5f
CW18 ION VSS 5f
CW19 IONB VSS 5f
.ends apamir_amp
