.include apamir_amp.spice

.subckt apamir VDD VSS INP INN REF OUT IREF EN TM_OFS TM_ITAIL ITEST
* DIVT tied to OUT
Xamp VDD VSS INP INN REF OUT OUT IREF EN TM_OFS TM_ITAIL ITEST apamir_amp
.ends apamir
