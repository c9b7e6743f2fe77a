* apamir_out: the Miller-compensated class-A output stage of Apamir (Apamir specification, section 3).
* Review finding R10: the common source is short-L, wide and in weak inversion, for gm (about 40 uS at
* 1.5 uA) with a small gate on B.
*
* MCS1-8: nMOS common source, gate B: a series stack of eight W=2 L=0.15 segments. Each segment's halo
*   raises the threshold, so VGS at 1.5 uA is 0.38 V (ff_hot) to 0.55 V (ss_cold), close to V(A): B
*   stays 0.13 V or more above XB and the load's upper devices see nearly equal drain voltages. The
*   stack's upper segments shield the lower ones: ro about 3 Mohm at OUT 0.5 V, where a single
*   L=0.15 device gives 0.4 Mohm. Moderate inversion, gm about 35 uS, gate 1.8 um2 (about 30 fF).
* MPU: pull-up, a plain pMOS on PB (1.5 uA = six 0.25 uA lower units, W=10 L=10 each, m=6):
*   at OUT 0.9 V and VDD 1.08 V it has 0.18 V, room for one weak-inversion device and no cascode.
* Cc 2 pF (cap_cmim 36.5 x 36.5 um) with Rz 25 kohm (rppd, W=1 L=96, about 1/gm of MCS) in series,
*   from B to OUT: loop crossover near 40 kHz with the feedback factor 1/20 and pair gm 8 uS;
*   the second pole gm/(20 pF) is near 300 kHz.
* MSD: shutdown switch, pulls B to VSS while ENB is high (small: its leakage at VGS 0 is pA).
*
* Ports: VDD, VSS; PB: pMOS bias line; B: gain node from the load; OUT; ENB: shutdown (high = off).
.subckt apamir_out VDD VSS PB B OUT ENB
XMCS1 OUT B NCS1 VSS sg13_lv_nmos w=2u l=0.15u
XMCS2 NCS1 B NCS2 VSS sg13_lv_nmos w=2u l=0.15u
XMCS3 NCS2 B NCS3 VSS sg13_lv_nmos w=2u l=0.15u
XMCS4 NCS3 B NCS4 VSS sg13_lv_nmos w=2u l=0.15u
XMCS5 NCS4 B NCS5 VSS sg13_lv_nmos w=2u l=0.15u
XMCS6 NCS5 B NCS6 VSS sg13_lv_nmos w=2u l=0.15u
XMCS7 NCS6 B NCS7 VSS sg13_lv_nmos w=2u l=0.15u
XMCS8 NCS7 B VSS VSS sg13_lv_nmos w=2u l=0.15u
XMPU OUT PB VDD VDD sg13_lv_pmos w=10u l=10u m=6
XRZ B NZ VSS rppd w=1u l=96u
XCC OUT NZ cap_cmim w=36.5u l=36.5u
XMSD B ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* wire estimates (plain C)
CW1 OUT VSS 20f
CW2 NZ VSS 5f
.ends apamir_out
