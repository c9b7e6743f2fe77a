Apamir hold bench: quasi-floating gates at their hold levels
* Measures how far each quasi-floating gate line sits from its level in the
* state long after enable, for the project's hold row (review finding R11).
* One .op with EN high is that state: after the set window QN and QP hold
* through their hold-biased set devices against the gates' tunnelling and
* the junctions' leakage, and their DC balance is what the .op solves.
* Prints hold_mv = 1000 |V(QN) - V(VQN)|, then hold_mv = 1000 |V(QP) -
* V(VQP)|, VQN and VQP being the bias block's levels.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, ITEST into 0.6 V through 1 kohm,
* 20 pF on OUT. VSENSE 20 mV at common mode 0.1 V. An .op sees no edges.

.include ../ip/apamir.spice
.param vdd=1.2 vcm=0.1

vvdd vdd 0 {vdd}
vicm cm 0 {vcm}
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
save v(xdut.xamp.qn) v(xdut.xamp.xbias.vqn) v(xdut.xamp.qp) v(xdut.xamp.xbias.vqp)
op
let hold_mv = 1000*abs(v(xdut.xamp.qn) - v(xdut.xamp.xbias.vqn))
print hold_mv
let hold_mv = 1000*abs(v(xdut.xamp.qp) - v(xdut.xamp.xbias.vqp))
print hold_mv
.endc
.end
