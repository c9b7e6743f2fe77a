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
save v(out) v(ref)
op
let vos_mv = 1000*(v(out) - v(ref))/20
print vos_mv
.endc
.end
