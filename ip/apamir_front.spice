* apamir_front: the input stage and its load, the core of Apamir that is drawn (Apamir
* specification, section 6): apamir_dda (two pMOS pairs, tails, tail copy) and apamir_load (folded
* QFG-SC mirror). Its ports are the nets that cross the core's edge.
*
* Ports: VDD, VSS; PB, QP: pMOS bias lines from apamir_bias; QN: the load's quasi-floating node
* (set and held by apamir_qset); G1P, G1N: pair 1 gates; FB: divider tap; REF: reference;
* A: load diode node; B: gain node; ICOPY: tail-copy drain.
.include apamir_dda.spice
.include apamir_load.spice
.subckt apamir_front VDD VSS PB QP QN G1P G1N FB REF A B ICOPY
Xdda VDD VSS PB QP G1P G1N FB REF XA XB ICOPY apamir_dda
Xload VDD VSS PB QP QN A B XA XB apamir_load
.ends apamir_front
