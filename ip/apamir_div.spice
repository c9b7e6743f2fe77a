* apamir_div: the rhigh feedback divider of Apamir, ratio 19 (Apamir specification, section 3):
* 19 units from DIVT to FB and 1 unit from FB to REF, so OUT - REF = 20 (FB - REF).
*
* Twenty equal units of rhigh W=3 L=350 (about 160 kohm each at 1360 ohm/sq), 3.2 Mohm in all: at bcs
* (1020 ohm/sq) and 85 C (TC1 -2300 ppm/K) the string keeps about 2.1 Mohm, so the output stage's load
* and the REF current, 0.7 V / 2.1 Mohm = 0.33 uA at full scale, stay within the 0.35 uA of the REF
* pin (review finding R5; L was 330 um, whose 0.353 uA at ff_hot missed the row ref_current). Equal
* units only, so the ratio holds at every corner and temperature. Each unit is 1050 um2: the kit's
* mismatch, 5 %um over sqrt(area), gives 0.15 % sigma for the bottom unit and 0.04 % for the top
* nineteen, a ratio sigma of 0.16 % (review finding R9). The bodies (bn) sit on VSS, the substrate.
*
* Ports: DIVT: top (OUT, or the loop probe in apamir_amp); FB: tap; REF: bottom; VSS: substrate.
.subckt apamir_div DIVT FB REF VSS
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
* wire estimate (plain C): the tap
CW1 FB VSS 10f
.ends apamir_div
