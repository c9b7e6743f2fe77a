Apamir cmrr bench: DC common-mode rejection
* Measures the DC common-mode rejection for the row cmrr (figure cmrr_db).
* A .dc sweep of the input common mode (the INN source, with INP riding
* 20 mV above it) from 0 to 0.3 V, the whole input range, at VSENSE 20 mV:
* cmrr_db = 20 log10(20 * 0.3 / |OUT(0.3) - OUT(0)|), the gain of 20 times
* the common-mode step over the output's move. The shunt's two 5 ohm
* sources carry equal pin currents, so they add no differential error.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, ITEST into 0.6 V through 1 kohm,
* 20 pF on OUT. A DC sweep sees no edges.

.include ../ip/apamir.spice
.param vdd=1.2

vvdd vdd 0 {vdd}
vicm cm 0 0
vsense sp cm dc 20m
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 {vdd}
ren ens en 1k
iiref iref 0 1u
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

* Start-up hints for the .op (the state long after enable at tt), released
* once the solution converges: a DC solve of a circuit with a latch and
* quasi-floating gates may otherwise settle in a dead or half-on state.
.nodeset v(iref)=0.805 v(xdut.xamp.qp)=0.703 v(xdut.xamp.qn)=0.5
.nodeset v(xdut.xamp.xbias.vqp)=0.703 v(xdut.xamp.xbias.vqn)=0.5
.nodeset v(xdut.xamp.on)={vdd} v(xdut.xamp.enb)=0 v(xdut.xamp.tdone)={vdd}
.nodeset v(xdut.xamp.qset)=0 v(xdut.xamp.tempty)=0
.nodeset v(xdut.xamp.xctrl.xlat.qint)={vdd} v(xdut.xamp.xctrl.xlat.qint_b)=0

.control
set num_threads=1
save v(out) v(cm)
dc vicm 0 0.3 0.05
let at_0 = abs(v(cm)) lt 1u
let at_3 = abs(v(cm) - 0.3) lt 1u
let out_cm0 = mean(v(out)*at_0)/mean(at_0)
let out_cm3 = mean(v(out)*at_3)/mean(at_3)
let cmrr_db = 20*log10(20*0.3/abs(out_cm3 - out_cm0))
print cmrr_db
.endc
.end
