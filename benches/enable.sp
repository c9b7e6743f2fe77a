Apamir enable bench: settling after enable
* settle_err_pct (post "python3 -m apamir.post settle"): the .op solves the state long after
* enable (EN's DC value high: en_op, out_final, ref_final; final.txt), the transient starts
* from the pulse's low level in shutdown, EN rises at 10 us (enable.txt). Also the set window
* (window_us), the quasi-floating gates against their levels 1 us before the window's end and
* at the end, the IREF pin's extremes, and OUT's lowest and highest value from EN's rise to
* 200 us after it (out_min_v, out_max_v). VSENSE 20 mV.

* SOURCES
.include apamir_sources.inc
.param en_initial=0 en_delay=10u
vsense sp cm dc 20m

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
* The transient starts from EN low: shutdown's hints, read in again (a reset also drops the saves)
alterparam apamir_running = 0
reset
save v(out) v(en) v(ref) v(iref) v(xdut.xamp.qset) v(xdut.xamp.qn) v(xdut.xamp.xbias.vqn) v(xdut.xamp.qp) v(xdut.xamp.xbias.vqp)
tran 0.1u 230u 0 10n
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
let t_settle = t_en + 200u
meas tran out_min_v min v(out) from=$&t_en to=$&t_settle
meas tran out_max_v max v(out) from=$&t_en to=$&t_settle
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
