Apamir powerup bench: start-up from 0 V with EN tied high
* VDD ramps from 0 in 10 us and EN follows it; the IREF sink turns on as EN passes VDD/2. The
* post "python3 -m apamir.post settle" reads settle_err_pct from that crossing; qfg_set_mv is
* the quasi-floating gates' worst distance from their levels 1 us before the set window's end.

* SOURCES
.include apamir_sources.inc
.param supply_start=0 supply_ramp=10u
.param en_initial=0 en_delay=0 en_edge=10u iref_delay=5u
* guide corners every 20 ns through the 10 us EN ramp
.param guide_edge=20n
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
* The transient starts at VDD 0 V with EN low: the hints of a power-up, read in again (a reset
* also drops the saves)
alterparam apamir_running = 0
reset
save v(vdd) v(out) v(en) v(ref) v(xdut.xamp.qset) v(xdut.xamp.qn) v(xdut.xamp.xbias.vqn) v(xdut.xamp.qp) v(xdut.xamp.xbias.vqp)
tran 0.1u 230u 0 10n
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
