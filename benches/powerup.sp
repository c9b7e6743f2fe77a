Apamir powerup bench: start-up from 0 V with EN tied high
* Measures the start-up from a dead supply for the project's power-up row
* (review finding R3): VDD ramps from 0 to {vdd} in 10 us with EN tied to
* VDD through 1 kohm, so EN follows the ramp and passes VDD/2 at about 5 us;
* the IREF sink turns on there with its 1 us edge, as it follows EN in every
* bench. The set window must still tie every quasi-floating gate to its
* level: qfg_set_mv is the larger of |V(QN) - V(VQN)| and |V(QP) - V(VQP)|
* 1 us before the window's end (the switches' charge injection as QSET
* falls is the hold's to correct). window_us is the time QSET is high after EN's
* crossing of VDD/2: the integral of QSET over VDD (VDD counted from VDD/2
* up, as it is from that crossing on), so a window that never opens reads
* 0 rather than failing a measure; the window ends at the crossing plus
* window_us.
* VSENSE 20 mV at common mode 0.1 V; the run lasts 230 us, 200 us after
* that crossing and some margin. Writes enable.txt (v(out), v(en), v(ref)
* over time) and final.txt (the .op's v(out), v(ref), v(en), with VDD at
* {vdd}) as the enable bench does, so the post "python3 -m apamir.post
* settle" reads settle_err_pct from EN's crossing of VDD/2 in the ramp.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, the test pins through 1 kohm, 100 Mohm beside the IREF
* sink, ITEST into 0.6 V through 1 kohm, 20 pF on OUT.

.include ../ip/apamir.spice
.param vdd=1.2

vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vicm cm 0 0.1
vsense sp cm dc 20m
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ren vdd en 1k
iiref iref 0 dc 1u pwl(0 0 5u 0 6u 1u)
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

* Start-up hints for the .op (the state long after enable at tt, the pMOS
* levels taken from VDD so that they serve every supply), released
* once the solution converges: a DC solve of a circuit with a latch and
* quasi-floating gates may otherwise settle in a dead or half-on state.
.nodeset v(iref)={vdd-0.395} v(xdut.xamp.qp)={vdd-0.497} v(xdut.xamp.qn)=0.5
.nodeset v(xdut.xamp.xbias.vqp)={vdd-0.497} v(xdut.xamp.xbias.vqn)=0.5
.nodeset v(xdut.xamp.on)={vdd} v(xdut.xamp.enb)=0 v(xdut.xamp.tdone)={vdd}
.nodeset v(xdut.xamp.qset)=0 v(xdut.xamp.tempty)=0
.nodeset v(xdut.xamp.xctrl.onb)=0 v(xdut.xamp.xctrl.setn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) v(en) v(ref) v(xdut.xamp.qset) v(xdut.xamp.qn) v(xdut.xamp.xbias.vqn) v(xdut.xamp.qp) v(xdut.xamp.xbias.vqp)
op
let en_op = v(en)
let out_final = v(out)
let ref_final = v(ref)
print en_op
print out_final
print ref_final
wrdata final.txt v(out) v(ref) v(en)
let half = en_op/2
set half_v = "$&half"
tran 0.1u 230u 0 20n
wrdata enable.txt v(out) v(en) v(ref)
meas tran t_en when v(en)=$half_v rise=1
let vdd_floor = (v(vdd) + $half_v + abs(v(vdd) - $half_v))/2
let qset_rel = v(xdut.xamp.qset)/vdd_floor
meas tran qset_int integ qset_rel from=$&t_en to=230u
let window_us = 1e6*qset_int
let t_qoff = t_en + qset_int
let dqn = abs(v(xdut.xamp.qn) - v(xdut.xamp.xbias.vqn))
let dqp = abs(v(xdut.xamp.qp) - v(xdut.xamp.xbias.vqp))
let t_set = t_qoff - 1u
meas tran qn_set find dqn at=$&t_set
meas tran qp_set find dqp at=$&t_set
let qfg_set_mv = 1000*(qn_set + qp_set + abs(qn_set - qp_set))/2
print qfg_set_mv
print window_us
.endc
.end
