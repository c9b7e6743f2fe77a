Apamir cmrr bench: DC common-mode rejection
* cmrr_db = 20 log10(20 * 0.3 V / |OUT(0.3) - OUT(0)|), from a .dc sweep of the input common
* mode over the whole input range at VSENSE 20 mV.

* SOURCES
.include apamir_sources.inc
.param vcm=0
vsense sp cm dc 20m

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save v(out) v(cm)
dc vicm 0 0.3 0.05
let at_0 = abs(v(cm)) lt 1u
let at_3 = abs(v(cm) - 0.3) lt 1u
let out_cm0 = mean(v(out)*at_0)/mean(at_0)
let out_cm3 = mean(v(out)*at_3)/mean(at_3)
let cmrr_db = 20*log10(20*0.3/abs(out_cm3 - out_cm0))
print cmrr_db
.endc
.end
