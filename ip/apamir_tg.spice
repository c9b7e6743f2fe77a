* apamir_tg: one transmission gate (Apamir specification, section 3, test
* switches). A and B are the two sides, C the nMOS gate (high: on), CB the
* pMOS gate (low: on), bulks on VSS and VDD.
* Used four times in apamir_amp: tg n (INP to G1P), tg t (INN to G1P),
* tg d (INN to G1N, always on, so both gates of pair 1 see the same series
* device and leakage) at 0-0.34 V, and tg i (ICOPY to ITEST, 1 uA at
* 0.4-0.8 V).
.subckt apamir_tg A B C CB VDD VSS

* nMOS 1/0.13 um: carries the 0-0.34 V signals alone (under 5 kohm at every
* corner). Minimum L has the highest VT of the lv nMOS, so an off gate leaks
* least (INP must draw leakage only in offset mode: about 0.3 nA at ff_hot
* with 35 mV across at common mode 0, far less at 0.3 V).
XN A C B VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* pMOS 2/0.5 um: takes over from the nMOS for tg i at 0.4-0.8 V, where the
* nMOS runs out of gate drive at 1.08 V; L = 0.5 um lowers its VT (reverse
* short-channel effect) and its off current against minimum L. Together
* under about 50 kohm over 0.4-0.8 V at ss_cold: 50 mV at 1 uA.
XP A CB B VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
.ends apamir_tg
