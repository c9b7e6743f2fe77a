Apamir swing bench: output swing toward each rail
* swing_low_mv = OUT - VSS at VSENSE -80 mV and swing_high_mv = VDD - OUT at VSENSE +100 mV, in
* mV, each the last point of a .dc sweep of VSENSE from 0 (the hinted state). Common mode 0.1 V,
* 20 pF on OUT.
* DC, not a transient: once OUT has stopped the 20 pF draws no current, so both end alike.
* The overdrive: the ideal OUT meets VSS at VSENSE -10 mV and the highest VDD at +56 mV. From
* -80 mV on, the output stage's gate B lies within 2 mV of VDD at every corner, and from +100 mV
* on below 0.1 V with the common source off, so a deeper overdrive (to -120 and +150 mV) moves
* neither reading by more than 0.02 mV.

* SOURCES
.include apamir_sources.inc
vsense sp cm dc 0

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save v(out) v(vdd) v(xdut.xamp.on) v(xdut.xamp.qset) v(xdut.xamp.tempty) i(vvdd)
* Steps of 0.1 mV: each point starts from the last, and with steps of 1 mV Newton lost its way
* where the loop opens at the rail.
dc vsense 0 -80m -0.1m
let points_low = length(v(out))
let last = points_low - 1
let low_v = v(out)[last]
let bad_low = (v(xdut.xamp.on)[last] lt 0.9*v(vdd)[last]) + (v(xdut.xamp.qset)[last] gt 0.1*v(vdd)[last]) + (v(xdut.xamp.tempty)[last] gt 0.1*v(vdd)[last]) + (i(vvdd)[last] gt 0)
set low_run = $curplot
dc vsense 0 100m 0.1m
let points_high = length(v(out))
let last = points_high - 1
let high_v = v(vdd)[last] - v(out)[last]
let bad_high = (v(xdut.xamp.on)[last] lt 0.9*v(vdd)[last]) + (v(xdut.xamp.qset)[last] gt 0.1*v(vdd)[last]) + (v(xdut.xamp.tempty)[last] gt 0.1*v(vdd)[last]) + (i(vvdd)[last] gt 0)
let low_v = {$low_run}.low_v
let bad_low = {$low_run}.bad_low
let points_low = {$low_run}.points_low

* A sweep that stops early leaves the points it reached: both must run to their ends, and both
* ends must be the running state (ON high, QSET and TEMPTY low, VDD supplying).
if (points_low ne 801) + (points_high ne 1001) gt 0
  echo "swing bench: a sweep stopped before its end: no figure is printed"
else
  if bad_low + bad_high gt 0
    echo "swing bench: a sweep's end is not the running state (ON high, QSET and TEMPTY low, VDD supplying): no figure is printed"
  else
    let swing_low_mv = 1000*low_v
    let swing_high_mv = 1000*high_v
    print swing_low_mv
    print swing_high_mv
  end
end
.endc
.end
