Apamir function bench: transient output error after enable
* Measures the whole amplifier's transfer in one transient, for the rows
* function_tt and function (figure error_pct). EN rises at 10 us from
* shutdown; VSENSE rests at 20 mV until 250 us, past the set window (40-90 us
* after EN) and the 200 us settling of the enable row, then steps to -5, 0,
* 20 and 35 mV with 1 us edges, 60 us apart: three times the closed loop's 1%
* settling time of about 20 us. At the end of each step the pins OUT, REF,
* INP and INN are read, and err = |OUT - REF - 20 (INP - INN)|, so the
* shunt's 5 ohm and REF's 1 kohm source are outside the judged error.
* error_pct is the worst err as a share of the 0.8 V output span; err_m5_mv,
* err_0_mv, err_20_mv and err_35_mv give each step's error in mV.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm with 100 ns edges, the
* IREF sink following EN with a 1 us edge and 100 Mohm beside it, ITEST into
* 0.6 V through 1 kohm, 20 pF on OUT. EN's DC value is low: the run starts
* in shutdown, and no .op is read here.

.include ../ip/apamir.spice
.param vdd=1.2 vcm=0.1

vvdd vdd 0 {vdd}
vicm cm 0 {vcm}
vsense sp cm dc 20m pwl(0 20m 250u 20m 251u -5m 310u -5m 311u 0 370u 0 371u 20m 430u 20m 431u 35m)
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 dc 0 pulse(0 {vdd} 10u 100n 100n 1 2)
ren ens en 1k
iiref iref 0 dc 0 pulse(0 1u 10u 1u 1u 1 2)
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

.control
set num_threads=1
save v(out) v(ref) v(inp) v(inn)
tran 0.5u 490u 0 20n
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
