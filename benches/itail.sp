Apamir itail bench: tail-current copy in test mode
* ratio = ITEST's current / tail 1's (xt1u) drain current, from one .op with TM_ITAIL high
* and ITEST at 0.6 V through 1 kohm; ITEST's sign is kept. xt1u is read by its schematic
* name: the command bench python3 -m apamir.extracted finds its units on the drawn front.

* SOURCES
.include apamir_sources.inc
.param tail_mode=1
vsense sp cm dc 20m

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save i(vitest)
op
let itest_ua = 1e6*i(vitest)
let itail_ua = 1e6*abs(@n.xdut.xamp.xfront.xdda.xt1u.nsg13_lv_pmos[ids])
let ratio = itest_ua/itail_ua
print ratio
print itest_ua
print itail_ua
.endc
.end
