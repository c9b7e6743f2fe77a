Apamir input_current bench: current into INP and INN
* iinp_na and iinn_na: the current through the shunt resistors rinp and rinn, positive into
* the pin (from the shunt's end into INP or INN), in nA, from one .op in normal mode at
* VSENSE {vsense} and common mode {vcm} (both set by the rows).

* SOURCES
.include apamir_sources.inc
.param vsense=0
vsense sp cm dc {vsense}

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save @rinp[i] @rinn[i] v(vdd) v(xdut.xamp.on) v(xdut.xamp.qset) v(xdut.xamp.tempty) i(vvdd)
op
* the running state, as in the gain bench: ON high, QSET and TEMPTY low, VDD supplying
let bad = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
if bad gt 0
  echo "input_current bench: the operating point is not the running state (ON high, QSET and TEMPTY low, VDD supplying): no figure is printed"
else
  * a resistor's current runs from its first node to its second: sp to inp, cm to inn
  let iinp_na = 1e9*@rinp[i]
  let iinn_na = 1e9*@rinn[i]
  print iinp_na
  print iinn_na
end
.endc
.end
