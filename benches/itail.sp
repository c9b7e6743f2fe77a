Apamir itail bench: tail-current copy in test mode
* Measures the tail-current test mode for the row tail_copy (figure ratio)
* and the project's 5% row on it. One .op with TM_ITAIL high and ITEST held
* at 0.6 V (inside the tester's 0.4-0.8 V) through 1 kohm: itest_ua is the
* current out of the ITEST pin, itail_ua the drain current of tail 1's
* device xt1u in the input stage (its magnitude, whatever sign the model
* gives a pMOS), and ratio = itest_ua / itail_ua, 1 for a true 1:1 copy.
* ITEST's sign is kept, so a copy that sinks instead of sourcing reads
* negative. The device current is read by name, so this bench runs on the
* schematic of the input stage.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, 20 pF on OUT. VSENSE 20 mV at common
* mode 0.1 V. An .op sees no edges.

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
vtmi tmis 0 {vdd}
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
save i(vitest) @n.xdut.xamp.xfront.xdda.xt1u.nsg13_lv_pmos[ids]
op
let itest_ua = 1e6*i(vitest)
let itail_ua = 1e6*abs(@n.xdut.xamp.xfront.xdda.xt1u.nsg13_lv_pmos[ids])
let ratio = itest_ua/itail_ua
print ratio
print itest_ua
print itail_ua
.endc
.end
