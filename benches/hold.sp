Apamir hold bench: quasi-floating gates at their hold levels
* hold_mv = 1000 |V(QN) - V(VQN)|, then 1000 |V(QP) - V(VQP)|, from one .op with EN high: the
* state long after the set window. VSENSE 20 mV.

* SOURCES
.include apamir_sources.inc
vsense sp cm dc 20m

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save v(xdut.xamp.qn) v(xdut.xamp.xbias.vqn) v(xdut.xamp.qp) v(xdut.xamp.xbias.vqp)
op
let hold_mv = 1000*abs(v(xdut.xamp.qn) - v(xdut.xamp.xbias.vqn))
print hold_mv
let hold_mv = 1000*abs(v(xdut.xamp.qp) - v(xdut.xamp.xbias.vqp))
print hold_mv
.endc
.end
