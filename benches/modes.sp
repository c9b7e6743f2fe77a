Apamir modes bench: the operating point in normal mode and in each test mode
* One .op in each of the four combinations of TM_OFS and TM_ITAIL, at VSENSE 0, each from the hints
* of its own mode: alterparam and reset read the deck again with the shared sources' offset_mode
* and tail_mode. normal_out_mv and offset_out_mv are OUT - REF in normal and in offset mode,
* tail_itest_ua is ITEST's current with TM_ITAIL high (sign kept, as in the itail bench), and
* both_out_mv and both_itest_ua are the two with both pins high. A point outside the running state
* of its mode (ON high, QSET and TEMPTY low, VDD supplying, tg t and tg i as the pins ask) prints
* no figure at all.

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
set wrong = 0

* NORMAL MODE
op
let state = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
let state = state + (v(xdut.xamp.ton) gt 0.5*v(vdd)) + (v(xdut.xamp.ion) gt 0.5*v(vdd)) + $wrong
set wrong = "$&state"
let figure = 1000*(v(out) - v(ref))
set normal_out_mv = "$&figure"

* OFFSET MODE
alterparam offset_mode = 1
reset
op
let state = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
let state = state + (v(xdut.xamp.ton) lt 0.5*v(vdd)) + (v(xdut.xamp.ion) gt 0.5*v(vdd)) + $wrong
set wrong = "$&state"
let figure = 1000*(v(out) - v(ref))
set offset_out_mv = "$&figure"

* TAIL COPY MODE
alterparam offset_mode = 0
alterparam tail_mode = 1
reset
op
let state = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
let state = state + (v(xdut.xamp.ton) gt 0.5*v(vdd)) + (v(xdut.xamp.ion) lt 0.5*v(vdd)) + $wrong
set wrong = "$&state"
let figure = 1e6*i(vitest)
set tail_itest_ua = "$&figure"

* BOTH
alterparam offset_mode = 1
reset
op
let state = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
let state = state + (v(xdut.xamp.ton) lt 0.5*v(vdd)) + (v(xdut.xamp.ion) lt 0.5*v(vdd)) + $wrong
set wrong = "$&state"
let figure = 1000*(v(out) - v(ref))
set both_out_mv = "$&figure"
let figure = 1e6*i(vitest)
set both_itest_ua = "$&figure"

* FIGURES
if $wrong gt 0
  echo "modes bench: an operating point is not the running state of its mode: no figure is printed"
else
  let normal_out_mv = $normal_out_mv
  let offset_out_mv = $offset_out_mv
  let tail_itest_ua = $tail_itest_ua
  let both_out_mv = $both_out_mv
  let both_itest_ua = $both_itest_ua
  print normal_out_mv
  print offset_out_mv
  print tail_itest_ua
  print both_out_mv
  print both_itest_ua
end
.endc
.end
