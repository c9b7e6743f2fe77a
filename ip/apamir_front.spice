.include apamir_dda.spice
.include apamir_load.spice

.subckt apamir_front VDD VSS PB QP QN G1P G1N FB REF A B ICOPY
Xdda VDD VSS PB QP G1P G1N FB REF XA XB ICOPY apamir_dda
Xload VDD VSS PB QP QN A B XA XB apamir_load
.ends apamir_front
