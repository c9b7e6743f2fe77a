* apamir_timer: the set window timer (Apamir specification, section 4).
*
* CT is a cap_cmim that the bias block charges with 20 nA while the amplifier
* is on (that source is off in shutdown). The window runs from the start of
* charging until a Schmitt trigger on CT passes its upper threshold VH:
* t = C_T * VH / 20 nA, 40-90 us at every corner and supply.
* ENB high (shutdown) empties CT through a strong nMOS within 50 ns, so every
* EN-low pulse that the logic sees gives a full window afterwards.
* TEMPTY is high while CT is sensed empty (below VE, about 0.1-0.2 V): a
* ratioed inverter that needs no bias current (it is used while the bias
* block is off), always below the Schmitt's lower threshold VL.
* With CT at 0 V or at VDD every branch is cut off: leakage only.
*
* Ports: VDD VSS, CT (timer cap node, fed by the bias block), ENB (high in
* shutdown: discharge), TDONE (high once the window has run out), TEMPTY
* (high while CT is empty). TDONE and TEMPTY go to apamir_ctrl.
.subckt apamir_timer VDD VSS CT ENB TDONE TEMPTY

* Timer cap: 33.7 x 33.7 um, 1.71 pF typical (1.5 fF/um2 plus edge), about
* 1.75 pF on CT with the gates and the wire. With the Schmitt's VH of
* 0.55-0.79 V over corners and 1.08-1.32 V, the cap's +-10 % and the gate
* leakage on CT, the window is about 45-77 us at 20 nA (60 us at tt, 1.2 V).
* PLUS (top plate) on CT keeps the bottom plate's substrate capacitance on VSS.
XCT CT VSS cap_cmim w=33.7u l=33.7u

* Discharge: two nMOS in series, gate ENB. Each 1 um / 0.13 um (short L has
* the highest VT of the lv nMOS, so the least off current); in series they
* leave about 4 kohm at ss_cold (RC about 8 ns, 1.3 V to below 0.05 V well
* inside 50 ns), while the stack cuts the off leakage that would steal from
* the 20 nA at ff_hot to well under 1 %.
XND1 CT  ENB ND  VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XND2 ND  ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* Schmitt trigger, classic six transistors, input CT, output SO (low once CT
* passed VH, high again below VL). CT ramps at only 11 mV/us, so the stack
* conducts for tens of us: the outer devices are 0.15/10 um, which holds the
* crowbar current under 1 uA at every corner (window only). VH is set by
* XSN1 against the follower XSN3: VH about (VDD + VTN)/2, where the supply
* and the threshold move in opposite directions between ss_cold and ff_hot.
* The inner devices are 0.15/1 um: they only steer, and short enough that SO
* switches cleanly.
XSP1 SP1 CT  VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XSP2 SO  CT  SP1 VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XSP3 SP1 SO  VSS VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XSN1 SN1 CT  VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1
XSN2 SO  CT  SN1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XSN3 SN1 SO  VDD VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=1

* Schmitt reset: in shutdown a pMOS holds SO high, so TDONE is low within a
* few ns of ENB. Without it SO recovers only through the 0.15/10 um stack,
* hundreds of ns after a fast discharge, and a short EN-low pulse would let ON
* return while TDONE is still high: a stale TDONE cuts the next window.
* ENBN = ~ENB by a small inverter (the timer sees ENB only).
XRP1 ENBN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XRN1 ENBN ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XRP2 SO ENBN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* TDONE buffer: SO switches regeneratively, a small inverter gives a clean
* level and drives the few fF of a kit cell's input in apamir_ctrl.
XTP1 TDONE SO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XTN1 TDONE SO VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* Empty sensor: a ratioed inverter with its trip point VE near the nMOS
* threshold. The pull-up is two of the weakest lv pMOS in series (0.15/10 um
* each, tens of nA while CT is low); the pull-down nMOS (2/0.5 um, W/L = 4,
* L above minimum for a lower VT) outruns it once CT passes VE: 0.11 V at
* ff_hot to 0.27 V at ss_cold, always under the Schmitt's VL (0.33 V or
* more). Its gate is kept small (1 um2): gate tunnelling of the lv nMOS is
* about 0.1 nA/um2 at 0.65 V and several nA/um2 at 1.3 V at ff_hot, all taken
* from the 20 nA on CT. No bias current: at CT = 0 the nMOS is off, at
* CT = VDD the pMOS are off.
XEP1 SE  CT SEM VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XEP0 SEM CT VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XEN1 SE  CT VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* TEMPTY buffer: SE moves slowly as CT ramps through VE, so the first
* inverter is long (0.15/2 um) to keep its crowbar current near 1 uA; the
* second restores fast edges for the latch's gate input.
XEP2 SEB SE VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XEN2 SEB SE VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XEP3 TEMPTY SEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XEN3 TEMPTY SEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* wire estimate (internal nodes and CT, a few fF each)
CW1 CT  VSS 5f
CW2 ND  VSS 1f
CW3 SO  VSS 2f
CW4 SP1 VSS 1f
CW5 SN1 VSS 1f
CW6 SE  VSS 2f
CW7 SEB VSS 1f
CW8 ENBN VSS 1f
CW9 SEM VSS 1f
.ends apamir_timer
