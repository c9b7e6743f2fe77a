Apamir testmode bench: offset test mode against the normal-mode output
* agree_mv = 1000 |OUT_tm - OUT0|: OUT0 from .op readings in normal mode at zero input, OUT_tm
* in a transient (TM_OFS rises at 20 us) at VSENSE -5 and +35 mV, at common mode 0 and 0.3 V.
* iinp_na is the current into INP in offset mode. A floating pair-1 gate keeps its charge in
* the transient, where an .op would give it whatever its leakage sets.

* SOURCES
.include apamir_sources.inc
.param vcm=0 offset_mode_pulsed=1 offset_mode_delay=20u
* VSENSE: vsense (0 in the .op) plus vstep, -5 mV from 6 us and +35 mV from 121 us
vsense sp x dc 0
vstep x cm dc 0 pwl(0 0 5u 0 6u -5m 121u -5m 122u 35m)

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save v(out) i(vsense)
op
let out0_cm0_v = v(out)
print out0_cm0_v
set o0_cm0 = "$&out0_cm0_v"
alter vicm dc = 0.3
op
let out0_cm3_v = v(out)
print out0_cm3_v
set o0_cm3 = "$&out0_cm3_v"
* offset mode at common mode 0.3 V, then 0
tran 0.5u 220u 0 20n
meas tran outtm_m5_cm3_v find v(out) at=120u
set s_outtm_m5_cm3_v = "$&outtm_m5_cm3_v"
meas tran iinp_m5_cm3 find i(vsense) at=120u
set s_iinp_m5_cm3 = "$&iinp_m5_cm3"
meas tran outtm_35_cm3_v find v(out) at=220u
set s_outtm_35_cm3_v = "$&outtm_35_cm3_v"
meas tran iinp_35_cm3 find i(vsense) at=220u
set s_iinp_35_cm3 = "$&iinp_35_cm3"
alter vicm dc = 0
tran 0.5u 220u 0 20n
meas tran outtm_m5_cm0_v find v(out) at=120u
set s_outtm_m5_cm0_v = "$&outtm_m5_cm0_v"
meas tran iinp_m5_cm0 find i(vsense) at=120u
set s_iinp_m5_cm0 = "$&iinp_m5_cm0"
meas tran outtm_35_cm0_v find v(out) at=220u
set s_outtm_35_cm0_v = "$&outtm_35_cm0_v"
meas tran iinp_35_cm0 find i(vsense) at=220u
set s_iinp_35_cm0 = "$&iinp_35_cm0"
* the readings, carried over from their plots as variables
let out0_cm0_v = $o0_cm0
let out0_cm3_v = $o0_cm3
let outtm_m5_cm0_v = $s_outtm_m5_cm0_v
let outtm_35_cm0_v = $s_outtm_35_cm0_v
let outtm_m5_cm3_v = $s_outtm_m5_cm3_v
let outtm_35_cm3_v = $s_outtm_35_cm3_v
print outtm_m5_cm0_v
print outtm_35_cm0_v
print outtm_m5_cm3_v
print outtm_35_cm3_v
let agree_mv = 1000*abs(outtm_m5_cm0_v - out0_cm0_v)
print agree_mv
let agree_mv = 1000*abs(outtm_35_cm0_v - out0_cm0_v)
print agree_mv
let agree_mv = 1000*abs(outtm_m5_cm3_v - out0_cm3_v)
print agree_mv
let agree_mv = 1000*abs(outtm_35_cm3_v - out0_cm3_v)
print agree_mv
let iinp_na = 1e9*abs($s_iinp_m5_cm0)
print iinp_na
let iinp_na = 1e9*abs($s_iinp_35_cm0)
print iinp_na
let iinp_na = 1e9*abs($s_iinp_m5_cm3)
print iinp_na
let iinp_na = 1e9*abs($s_iinp_35_cm3)
print iinp_na
.endc
.end
