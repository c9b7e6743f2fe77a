Apamir offset bench: input offset at zero input
* vos_mv = 1000 (OUT - REF) / 20 from one .op at VSENSE 0, INN at {vcm}, in the state long
* after enable. REF is the pin's own voltage, so the divider's current through REF's 1 kohm
* source is not taken for offset.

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
save v(out) v(ref) v(vdd) v(xdut.xamp.on) v(xdut.xamp.qset) v(xdut.xamp.tempty) i(vvdd)
op
* the running state, as in the gain bench: ON high, QSET and TEMPTY low, VDD supplying. An
* .op that lands elsewhere (the set window's state with the bias off) prints no offset, so
* the run gives no value rather than a wrong one.
let bad = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
if bad gt 0
  echo "offset bench: the operating point is not the running state (ON high, QSET and TEMPTY low, VDD supplying): no offset is printed"
else
  let vos_mv = 1000*(v(out) - v(ref))/20
  print vos_mv
end
.endc
.end
