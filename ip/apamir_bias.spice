.include apamir_qset.spice

.subckt apamir_bias VDD VSS PB ON ENB QSET QSETB QP QN TDONE TEMPTY

* IREF DIODE
* PB is both the diode's drain and the IREF pin (joined in apamir_amp)
* Lower units W=10 L=10, 0.25 uA each, the unit of every PB leg
XDL1 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
XDL2 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
XDL3 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
XDL4 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
* Upper W=8 L=0.3, four upper units wide, so each leg copies it at the unit's density
XDU PB QP XD VDD sg13_lv_pmos w=8u l=0.3u

* QP coupling, 3 pF (45 x 45 um) for about 0.9 against the gates and wire on QP
XCQP QP PB cap_cmim w=45u l=45u

* SHUTDOWN
* PB held at VDD while ON is low, so every PB leg is off
XMPBS PB ON VDD VDD sg13_lv_pmos w=1u l=0.13u

* LEVELS, SET SWITCHES AND TIMER
Xqset VDD VSS PB QP ON ENB QSET QSETB QN VQN VQP TDONE TEMPTY apamir_qset

* WIRE ESTIMATES
CW1 PB VSS 30f
CW2 QP VSS 30f
CW3 XD VSS 5f
.ends apamir_bias
