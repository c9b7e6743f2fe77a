Apamir gain bench: closed-loop gain over the input range
* gain = (OUT(v) - OUT(0)) / v, printed once for each of v = -5, 5, 15, 25 and 35 mV, from one
* .op a point with INN at {vcm}, as Apamir specification, section 12 asks: OUT(0) as the origin
* leaves the offset out. iref_ua (the divider's current out of REF) and idd_ua at 35 mV. The post
* "python3 -m apamir.post gain" prints gain_worst from gains.txt.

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
* One .op a point (the hints hold for each), not a .dc sweep, whose first point may fall
* into a half-on state and carry it along. Each .op makes a new plot: OUT and the state
* are kept in vectors of the first plot. Each .op starts from that plot, so one that fails
* reads no node and leaves its point marked bad.
set first = $curplot
let outs = vector(6)
let bad = unitvec(6)
let k = 0
foreach vs 0 -5m 5m 15m 25m 35m
  alter vsense dc = $vs
  setplot $first
  op
  if $vs eq 0
    * every node at VSENSE 0, a listing for reading the operating point
    set width=400
    print all > opstate.txt
  end
  let {$first}.outs[{$first}.k] = v(out)
  * the running state: ON high, QSET and TEMPTY low (the set window over, the timer
  * full), VDD supplying current
  let {$first}.bad[{$first}.k] = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
  let {$first}.k = {$first}.k + 1
end
set last = $curplot
setplot $first
* A point that is not the running state (a half-on latch: doc/failures.md, item 5) prints
* no gain, so the run gives no value rather than a wrong one.
if vecmax(bad) gt 0
  echo "gain bench: an operating point is not the running state (ON high, QSET and TEMPTY low, VDD supplying): no gain is printed"
else
  let gains = vector(5)
  let k = 1
  foreach vs -5m 5m 15m 25m 35m
    let gain = (outs[k] - outs[0])/$vs
    print gain
    let gains[k - 1] = gain
    let k = k + 1
  end
  * the last .op is the 35 mV point (full scale)
  setplot $last
  let iref_ua = 1e6*i(vref)
  let idd_ua = -1e6*i(vvdd)
  print iref_ua
  print idd_ua
  * gains.txt: the five gains in one row, for the post's gain_worst (the one farthest
  * from 20 V/V: one figure a sample for the mismatch row)
  set wr_singlescale
  set wr_vecnames
  setplot new
  let row = 1
  let gain_m5 = {$first}.gains[0]
  let gain_5 = {$first}.gains[1]
  let gain_15 = {$first}.gains[2]
  let gain_25 = {$first}.gains[3]
  let gain_35 = {$first}.gains[4]
  wrdata gains.txt gain_m5 gain_5 gain_15 gain_25 gain_35
end
.endc
.end
