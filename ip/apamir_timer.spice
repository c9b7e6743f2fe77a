.subckt apamir_timer VDD VSS CT ENB TDONE TEMPTY

* TIMER CAP
* 1.71 pF, about 1.75 pF on CT with gates and wire. At 20 nA and a Schmitt VH of
* 0.55 to 0.79 V the window runs about 45 to 77 us (60 us at tt).
* The top plate is on CT, so the bottom plate's substrate capacitance sits on VSS.
XCT CT VSS cap_cmim w=33.7u l=33.7u

* DISCHARGE
* Two 1/0.13 um in series, about 4 kohm at ss_cold, empty CT well inside 50 ns.
* Minimum L has the highest VT of the lv nMOS, and the stack keeps the off leakage
* at ff_hot under 1 % of the 20 nA.
XND1 CT  ENB ND  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XND2 ND  ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* SCHMITT TRIGGER
* CT ramps at only 11 mV/us, so the stack conducts for tens of us. The outer and
* feedback devices are 0.15/10 um to hold the crowbar current under 1 uA, and the
* inner ones 0.15/1 um, which only steer. VH is about (VDD + VTN)/2, set by XSN1
* against XSN3.
XSP1 SP1 CT  VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XSP2 SO  CT  SP1 VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XSP3 SP1 SO  VSS VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XSN1 SN1 CT  VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XSN2 SO  CT  SN1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XSN3 SN1 SO  VDD VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1

* SLOW REGENERATION
* 0.5 pF on SO stretches the Schmitt's flip to a few us, which the simulator's steps follow.
* With only wiring on SO the flip took a fraction of a ns, inside one step, and ngspice stopped
* there for good (the kit's PSP has no voltage limiting). TDONE comes about 3 us later.
XCSO SO VSS cap_cmim w=18.3u l=18.3u

* SCHMITT RESET
* SO is pulled high in shutdown so that TDONE falls within a few ns. Through the
* 0.15/10 um stack alone SO recovers hundreds of ns after a fast discharge, and a
* short EN-low pulse would leave a stale TDONE that cuts the next window. XRP2 is
* 1 um wide to charge XCSO in about 2 ns.
XRP1 ENBN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XRN1 ENBN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XRP2 SO ENBN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* TDONE BUFFER
* 0.1 pF on TDONE keeps its edge at a few ns, which the simulator's steps follow
XTP1 TDONE SO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XTN1 TDONE SO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCTD TDONE VSS cap_cmim w=8.2u l=8.2u

* EMPTY SENSOR
* A ratioed inverter with no bias current, because it works while the bias is off.
* Its trip point VE is 0.11 V at ff_hot to 0.27 V at ss_cold, always under the
* Schmitt's VL (0.33 V or more).
* Pull-up of two 0.15/10 um in series, tens of nA while CT is low
XEP1 SE  CT SEM VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XEP0 SEM CT VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
* 2/0.5 um, L above minimum for a lower VT. The gate is kept at 1 um2 because its
* tunnelling current (several nA/um2 at 1.3 V, ff_hot) comes out of the 20 nA on CT.
XEN1 SE  CT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* TEMPTY BUFFER
* First stage 0.15/2 um keeps its crowbar current near 1 uA while SE moves slowly
XEP2 SEB SE VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XEN2 SEB SE VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XEP3 TEMPTY SEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XEN3 TEMPTY SEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* WIRE ESTIMATES
* Local routing. The Schmitt's regenerative edge needs it: with the 1-2 fF first estimated on
* SO, SP1 and SN1, ngspice stopped on that edge at ss_cold.
CW1 CT  VSS 5f
CW2 ND  VSS 2f
CW3 SO  VSS 20f
CW4 SP1 VSS 10f
CW5 SN1 VSS 10f
CW6 SE  VSS 10f
CW7 SEB VSS 5f
CW8 ENBN VSS 5f
CW9 SEM VSS 5f
.ends apamir_timer
