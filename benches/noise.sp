Apamir noise bench: input-referred noise density
* Measures the input-referred noise for the row noise (figure en_nv, a
* stretch row). .noise at the output v(out), referred to the VSENSE source,
* from 100 Hz to 10 kHz at 20 points a decade (1 kHz is a grid point), at
* VSENSE 20 mV and common mode 0.1 V; en_nv is the input noise density at
* 1 kHz in nV/rtHz. The shunt's two 5 ohm sources add their own 0.4 nV/rtHz
* as they would on a board. The sparse solver is chosen, as KLU breaks .noise
* in this ngspice (no spectrum, so no figure).
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, ITEST into 0.6 V through 1 kohm,
* 20 pF on OUT.

.include ../ip/apamir.spice
.param vdd=1.2 vcm=0.1
.option sparse

vvdd vdd 0 {vdd}
vicm cm 0 {vcm}
vsense sp cm dc 20m ac 1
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
noise v(out) vsense dec 20 100 10k
setplot noise1
let at_1k = abs(frequency - 1k) lt 1
let en_nv = 1e9*mean(inoise_spectrum*at_1k)/mean(at_1k)
print en_nv
.endc
.end
