Apamir enable bench: settling after enable
* Measures the output's settling after enable for the row enable_settling
* (figure settle_err_pct, printed by the post "python3 -m apamir.post
* settle" from the files written here), and the set window's work on the
* quasi-floating gates for the project's rows on them.
* EN's source has DC value VDD and a pulse from 0 (review finding R8): the
* .op solves the state with EN high, long after enable, whose OUT and REF
* are the final values (en_op, out_final, ref_final; final.txt), while the
* transient starts from the pulse's first value, EN low, in shutdown. EN
* rises at 10 us with a 100 ns edge, and the run goes on for the 200 us of
* the row and 20 us more (enable.txt: v(out), v(en), v(ref) over time).
* VSENSE 20 mV at common mode 0.1 V, so final - REF is 0.4 V.
* window_us is the time QSET is high after EN's rise through VDD/2, the
* integral of QSET over VDD, so a window that never opens reads 0 rather
* than failing a measure. 1 us before the window's end (EN's rise plus
* window_us, where QSET falls; the switches' charge injection at that edge
* is the hold's to correct, and is judged at the end) qn_set_mv =
* |V(QN) - V(VQN)| and qp_set_mv = |V(QP) - V(VQP)|; at the end of the run
* qn_hold_mv and qp_hold_mv (review findings R3 and R11). iref_min_v and
* iref_max_v are the IREF pin's extremes over the whole run: in shutdown with
* the sink off, at enable (where QP's rise pushes PB up through CQP) and
* running (review finding R14).
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm with 100 ns edges, the
* IREF sink following EN with a 1 us edge and 100 Mohm beside it, ITEST into
* 0.6 V through 1 kohm, 20 pF on OUT.

.include ../ip/apamir.spice
.param vdd=1.2

vvdd vdd 0 {vdd}
vicm cm 0 0.1
vsense sp cm dc 20m
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 dc {vdd} pulse(0 {vdd} 10u 100n 100n 1 2)
ren ens en 1k
iiref iref 0 dc 1u pulse(0 1u 10u 1u 1u 1 2)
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
save v(out) v(en) v(ref) v(iref) v(xdut.xamp.qset) v(xdut.xamp.qn) v(xdut.xamp.xbias.vqn) v(xdut.xamp.qp) v(xdut.xamp.xbias.vqp)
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
* qfg.txt: each quasi-floating node beside its level, and QSET (the datasheet's plot)
wrdata qfg.txt v(xdut.xamp.qn) v(xdut.xamp.xbias.vqn) v(xdut.xamp.qp) v(xdut.xamp.xbias.vqp) v(xdut.xamp.qset)
meas tran t_en when v(en)=$half_v rise=1
meas tran qset_int integ v(xdut.xamp.qset) from=$&t_en to=230u
let window_us = 1e6*qset_int/(2*$half_v)
let t_qoff = t_en + qset_int/(2*$half_v)
let dqn = v(xdut.xamp.qn) - v(xdut.xamp.xbias.vqn)
let dqp = v(xdut.xamp.qp) - v(xdut.xamp.xbias.vqp)
let t_set = t_qoff - 1u
meas tran qn_set find dqn at=$&t_set
meas tran qp_set find dqp at=$&t_set
meas tran qn_end find dqn at=230u
meas tran qp_end find dqp at=230u
meas tran iref_min_v min v(iref) from=0 to=230u
meas tran iref_max_v max v(iref) from=0 to=230u
let qn_set_mv = 1000*abs(qn_set)
let qp_set_mv = 1000*abs(qp_set)
let qn_hold_mv = 1000*abs(qn_end)
let qp_hold_mv = 1000*abs(qp_end)
print qn_set_mv
print qp_set_mv
print qn_hold_mv
print qp_hold_mv
print window_us
.endc
.end
