Apamir gain bench: closed-loop gain over the input range
* Measures the closed-loop gain for the row gain (figure gain, held at input
* common mode {vcm} = 0, 0.15 and 0.3 V). An .op at each VSENSE of 0, -5, 5,
* 15, 25 and 35 mV, with INN at {vcm}; gain = (OUT(v) - OUT(0)) / v is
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
* The post "python3 -m apamir.post gain" prints gain_worst, the point's gain
* farthest from 20 V/V (figure of the mismatch row gain_mismatch).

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
save v(out) i(vref) i(vvdd)
* One .op a point (the .nodeset hints hold for each), in place of a .dc
* sweep whose first point may fall into a half-on state and carry it along.
alter vsense dc = 0
op
let o = v(out)
set o_0 = "$&o"
alter vsense dc = -5m
op
let o = v(out)
set o_m5 = "$&o"
alter vsense dc = 5m
op
let o = v(out)
set o_5 = "$&o"
alter vsense dc = 15m
op
let o = v(out)
set o_15 = "$&o"
alter vsense dc = 25m
op
let o = v(out)
set o_25 = "$&o"
alter vsense dc = 35m
op
let out_0 = $o_0
let out_m5 = $o_m5
let out_5 = $o_5
let out_15 = $o_15
let out_25 = $o_25
let out_35 = v(out)
let iref_35 = i(vref)
let ivdd_35 = i(vvdd)
let gain_m5 = (out_m5 - out_0)/(-5m)
let gain_5 = (out_5 - out_0)/5m
let gain_15 = (out_15 - out_0)/15m
let gain_25 = (out_25 - out_0)/25m
let gain_35 = (out_35 - out_0)/35m
let gain = gain_m5
print gain
let gain = gain_5
print gain
let gain = gain_15
print gain
let gain = gain_25
print gain
let gain = gain_35
print gain
let iref_ua = 1e6*iref_35
let idd_ua = -1e6*ivdd_35
print iref_ua
print idd_ua
* gains.txt: the five gains in one row, for the post's gain_worst (the one
* farthest from 20 V/V: one figure a sample for the mismatch row)
set g_m5 = "$&gain_m5"
set g_5 = "$&gain_5"
set g_15 = "$&gain_15"
set g_25 = "$&gain_25"
set g_35 = "$&gain_35"
set wr_singlescale
set wr_vecnames
setplot new
let row = 1
let gain_m5 = $g_m5
let gain_5 = $g_5
let gain_15 = $g_15
let gain_25 = $g_25
let gain_35 = $g_35
wrdata gains.txt gain_m5 gain_5 gain_15 gain_25 gain_35
.endc
.end
