.subckt apamir_tg A B C CB VDD VSS

* NMOS
* 1/0.13 um carries the 0 to 0.34 V signals alone, under 5 kohm at every corner.
* Minimum L has the highest VT of the lv nMOS, so an off switch leaks least
* (about 0.3 nA at ff_hot with 35 mV across).
XN A C B VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* PMOS
* 2/0.5 um takes over for tg i at 0.4 to 0.8 V, where the nMOS runs out of gate
* drive at 1.08 V. L = 0.5 um has a lower |VT| than minimum L. The pair stays
* under about 50 kohm there at ss_cold (50 mV at 1 uA).
XP A CB B VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends apamir_tg
