Apamir gain bench: closed-loop gain over the input range
* Measures the closed-loop gain for the row gain (figure gain, held at input
* common mode {vcm} = 0, 0.15 and 0.3 V). A .dc sweep of VSENSE from -5 to
* 35 mV in 5 mV steps, with INN at {vcm}; gain = (OUT(v) - OUT(0)) / v is
* printed once for each of v = -5, 5, 15, 25 and 35 mV, as the reading of
* Apamir specification, section 12 asks. Taking OUT(0) as the origin leaves
* the offset out of the gain. Also printed at 35 mV (full scale): iref_ua,
* the current out of the REF pin into its source (the divider's current,
* review finding R5), and idd_ua, the VDD current (an .op figure; the
* supply row takes its figure from a transient).
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, ITEST into 0.6 V through 1 kohm,
* 20 pF on OUT. A DC sweep sees no edges.

.include ../ip/apamir.spice
.param vdd=1.2 vcm=0.1

vvdd vdd 0 {vdd}
vicm cm 0 {vcm}
vsense sp cm dc 0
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

.control
set num_threads=1
save v(out) v(sp) v(cm) i(vref) i(vvdd)
dc vsense -5m 35m 5m
let at_0 = abs(v(sp,cm)) lt 1u
let at_m5 = abs(v(sp,cm) + 5m) lt 1u
let at_5 = abs(v(sp,cm) - 5m) lt 1u
let at_15 = abs(v(sp,cm) - 15m) lt 1u
let at_25 = abs(v(sp,cm) - 25m) lt 1u
let at_35 = abs(v(sp,cm) - 35m) lt 1u
let out_0 = mean(v(out)*at_0)/mean(at_0)
let out_m5 = mean(v(out)*at_m5)/mean(at_m5)
let out_5 = mean(v(out)*at_5)/mean(at_5)
let out_15 = mean(v(out)*at_15)/mean(at_15)
let out_25 = mean(v(out)*at_25)/mean(at_25)
let out_35 = mean(v(out)*at_35)/mean(at_35)
let iref_35 = mean(i(vref)*at_35)/mean(at_35)
let ivdd_35 = mean(i(vvdd)*at_35)/mean(at_35)
let gain = (out_m5 - out_0)/(-5m)
print gain
let gain = (out_5 - out_0)/5m
print gain
let gain = (out_15 - out_0)/15m
print gain
let gain = (out_25 - out_0)/25m
print gain
let gain = (out_35 - out_0)/35m
print gain
let iref_ua = 1e6*iref_35
let idd_ua = -1e6*ivdd_35
print iref_ua
print idd_ua
.endc
.end
