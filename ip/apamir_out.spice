.subckt apamir_out VDD VSS PB B OUT ENB

* COMMON SOURCE
* Eight W=2 L=0.15 segments in series. The halo lifts VGS at 1.5 uA to 0.38-0.55 V over the
* corners, near V(A), and the upper segments shield the lower ones (ro about 3 Mohm at OUT 0.5 V).
XMCS1 OUT B NCS1 VSS sg13_lv_nmos w=2u l=0.15u
XMCS2 NCS1 B NCS2 VSS sg13_lv_nmos w=2u l=0.15u
XMCS3 NCS2 B NCS3 VSS sg13_lv_nmos w=2u l=0.15u
XMCS4 NCS3 B NCS4 VSS sg13_lv_nmos w=2u l=0.15u
XMCS5 NCS4 B NCS5 VSS sg13_lv_nmos w=2u l=0.15u
XMCS6 NCS5 B NCS6 VSS sg13_lv_nmos w=2u l=0.15u
XMCS7 NCS6 B NCS7 VSS sg13_lv_nmos w=2u l=0.15u
XMCS8 NCS7 B VSS VSS sg13_lv_nmos w=2u l=0.15u

* PULL-UP
* Plain pMOS on PB, six 0.25 uA units: at OUT 0.9 V and VDD 1.08 V only 0.18 V is left
XMPU OUT PB VDD VDD sg13_lv_pmos w=10u l=10u m=6

* MILLER COMPENSATION
XRZ B NZ VSS rppd w=1u l=96u              ; 25 kohm, about 1/gm of the common source
XCC OUT NZ cap_cmim w=36.5u l=36.5u       ; 2 pF

* SHUTDOWN
XMSD B ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* WIRE ESTIMATES
CW1 OUT VSS 20f
CW2 NZ VSS 5f
.ends apamir_out
