.subckt apamir_div DIVT FB REF VSS

* STRING, 19 UNITS OVER 1
* Twenty equal rhigh units, so the ratio holds at every corner and temperature.
* W=3 L=350 um is about 160 kohm a unit and 3.2 Mohm in all. At bcs and 85 C the
* string keeps about 2.1 Mohm, so the REF current at full scale is about 0.33 uA,
* inside the pin's 0.35 uA.
* 1050 um2 a unit gives a ratio sigma of about 0.16 % (5 %um over sqrt(area) in the kit).
* Bodies on VSS, the substrate.
XR01 DIVT N1 VSS rhigh w=3u l=350u
XR02 N1 N2 VSS rhigh w=3u l=350u
XR03 N2 N3 VSS rhigh w=3u l=350u
XR04 N3 N4 VSS rhigh w=3u l=350u
XR05 N4 N5 VSS rhigh w=3u l=350u
XR06 N5 N6 VSS rhigh w=3u l=350u
XR07 N6 N7 VSS rhigh w=3u l=350u
XR08 N7 N8 VSS rhigh w=3u l=350u
XR09 N8 N9 VSS rhigh w=3u l=350u
XR10 N9 N10 VSS rhigh w=3u l=350u
XR11 N10 N11 VSS rhigh w=3u l=350u
XR12 N11 N12 VSS rhigh w=3u l=350u
XR13 N12 N13 VSS rhigh w=3u l=350u
XR14 N13 N14 VSS rhigh w=3u l=350u
XR15 N14 N15 VSS rhigh w=3u l=350u
XR16 N15 N16 VSS rhigh w=3u l=350u
XR17 N16 N17 VSS rhigh w=3u l=350u
XR18 N17 N18 VSS rhigh w=3u l=350u
XR19 N18 FB VSS rhigh w=3u l=350u
XR20 FB REF VSS rhigh w=3u l=350u

* SPEED-UP CAPACITOR
* Cancels the pole of the pair-2 gates (several pF on FB) against the top leg, which cost about
* 10 deg of phase margin at ff_hot
XCFF DIVT FB cap_cmim w=20u l=20u

* WIRE ESTIMATE
CW1 FB VSS 10f
.ends apamir_div
