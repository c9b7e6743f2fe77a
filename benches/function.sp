Apamir function bench: transient output error after enable
* error_pct: the worst |OUT - REF - 20 (INP - INN)|, read at the pins, over the 0.8 V span.
* EN rises at 10 us from shutdown (EN low at DC, so the hints are of shutdown); VSENSE steps to
* -5, 0, 20 and 35 mV after the enable settling, 60 us apart.

* SOURCES
.include apamir_sources.inc
.param en_dc=0 en_pulsed=1 en_delay=10u
vsense sp cm dc 20m pwl(0 20m 250u 20m 251u -5m 310u -5m 311u 0 370u 0 371u 20m 430u 20m 431u 35m)

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save v(out) v(ref) v(inp) v(inn)
tran 0.5u 490u 0 10n
meas tran out_m5 find v(out) at=310u
meas tran ref_m5 find v(ref) at=310u
meas tran inp_m5 find v(inp) at=310u
meas tran inn_m5 find v(inn) at=310u
meas tran out_0 find v(out) at=370u
meas tran ref_0 find v(ref) at=370u
meas tran inp_0 find v(inp) at=370u
meas tran inn_0 find v(inn) at=370u
meas tran out_20 find v(out) at=430u
meas tran ref_20 find v(ref) at=430u
meas tran inp_20 find v(inp) at=430u
meas tran inn_20 find v(inn) at=430u
meas tran out_35 find v(out) at=490u
meas tran ref_35 find v(ref) at=490u
meas tran inp_35 find v(inp) at=490u
meas tran inn_35 find v(inn) at=490u
let err_m5_mv = 1000*abs(out_m5 - ref_m5 - 20*(inp_m5 - inn_m5))
let err_0_mv = 1000*abs(out_0 - ref_0 - 20*(inp_0 - inn_0))
let err_20_mv = 1000*abs(out_20 - ref_20 - 20*(inp_20 - inn_20))
let err_35_mv = 1000*abs(out_35 - ref_35 - 20*(inp_35 - inn_35))
let worst_a = (err_m5_mv + err_0_mv + abs(err_m5_mv - err_0_mv))/2
let worst_b = (err_20_mv + err_35_mv + abs(err_20_mv - err_35_mv))/2
let worst_mv = (worst_a + worst_b + abs(worst_a - worst_b))/2
let error_pct = 100*worst_mv/800
print error_pct
print err_m5_mv
print err_0_mv
print err_20_mv
print err_35_mv
.endc
.end
