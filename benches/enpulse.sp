Apamir enpulse bench: a short EN-low pulse in normal operation
* A running amplifier (from the .op) gets one EN-low pulse of {wpulse} at 5 us. The post
* "python3 -m apamir.post settle" reads settle_err_pct from EN's return, as for enable;
* window_us is the set window after that return (QSET's integral over VDD). VSENSE 20 mV.

* SOURCES
.include apamir_sources.inc
* 1 ns edges up to 50 ns, so a short pulse keeps its full depth
.param wpulse=100n
.param tedge='wpulse <= 50n ? 1n : 100n'
.param en_pulsed=0 en_delay=5u en_edge={tedge} en_width={wpulse} en_period=1
vsense sp cm dc 20m

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.tran 0.1u {235u + wpulse} 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(en) v(ref) v(xdut.xamp.qset)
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
run
wrdata enable.txt v(out) v(en) v(ref)
let last = length(time) - 1
let t_end = time[last]
meas tran t_en when v(en)=$half_v rise=1
meas tran qset_int integ v(xdut.xamp.qset) from=$&t_en to=$&t_end
let window_us = 1e6*qset_int/(2*$half_v)
print window_us
.endc
.end
