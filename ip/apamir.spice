* apamir: Apamir, a micropower current-sense amplifier with a fixed gain of 20 V/V for a low-side
* shunt on IHP SG13G2 (Apamir specification, section 1): OUT = REF + 20 (INP - INN), VSENSE -5 to
* +35 mV at input common mode 0 to 0.3 V, REF 0.2 V, OUT 0.1 to 0.9 V into 20 pF, VDD 1.08 to 1.32 V,
* -20 to 85 C. It is apamir_amp with the divider's top tied to OUT.
*
* Ports: VDD VSS INP INN REF OUT IREF EN TM_OFS TM_ITAIL ITEST
.include apamir_amp.spice
.subckt apamir VDD VSS INP INN REF OUT IREF EN TM_OFS TM_ITAIL ITEST
Xamp VDD VSS INP INN REF OUT OUT IREF EN TM_OFS TM_ITAIL ITEST apamir_amp
.ends apamir
