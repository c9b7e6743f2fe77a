Apamir testmode bench: offset test mode against the normal-mode output
* Measures the offset test mode for the row offset_testmode (figure
* agree_mv), as review finding R7 asks. With TM_OFS high, pair 1's gate G1P
* takes INN instead of INP, so OUT = REF + 20 Vos whatever the shunt's
* voltage. Six .op readings: in normal mode at zero input, OUT0 at common
* mode 0 and 0.3 V (out0_cm0_v, out0_cm3_v); with TM_OFS high and VSENSE
* -5 mV and +35 mV applied, OUT at common mode 0 and 0.3 V (outtm_m5_cm0_v,
* outtm_35_cm0_v, outtm_m5_cm3_v, outtm_35_cm3_v). agree_mv = 1000 |OUT_tm
* - OUT0| at the same common mode is printed for each of the four. A
* TM_OFS that switches nothing moves OUT by 20 VSENSE (-100 or +700 mV); a
* test gate that also leaves tg n on shorts the shunt through both gates,
* which iinp_na shows: the current into INP in offset mode, leakage only,
* printed as a magnitude for each of the four readings. The readings are
* all .op: each is the state long after the mode is entered.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, ITEST into 0.6 V through 1 kohm,
* 20 pF on OUT. An .op sees no edges.

.include ../ip/apamir.spice
.param vdd=1.2

vvdd vdd 0 {vdd}
vicm cm 0 0
vsense sp cm dc 0
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 {vdd}
ren ens en 1k
iiref iref 0 1u
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

* Start-up hints for the .op (the state long after enable at tt), released
* once the solution converges: a DC solve of a circuit with a latch and
* quasi-floating gates may otherwise settle in a dead or half-on state.
.nodeset v(iref)=0.805 v(xdut.xamp.qp)=0.703 v(xdut.xamp.qn)=0.5
.nodeset v(xdut.xamp.xbias.vqp)=0.703 v(xdut.xamp.xbias.vqn)=0.5
.nodeset v(xdut.xamp.on)={vdd} v(xdut.xamp.enb)=0 v(xdut.xamp.tdone)={vdd}
.nodeset v(xdut.xamp.qset)=0 v(xdut.xamp.tempty)=0
.nodeset v(xdut.xamp.xctrl.xlat.qint)={vdd} v(xdut.xamp.xctrl.xlat.qint_b)=0

.control
set num_threads=1
save v(out) v(vdd) i(vsense)
op
let out0_cm0_v = v(out)
set vdd_v = "$&v(vdd)"
print out0_cm0_v
alter vicm dc = 0.3
op
let out0_cm3_v = v(out)
print out0_cm3_v
alter vtmo dc = $vdd_v
alter vicm dc = 0
alter vsense dc = -5m
op
let outtm_m5_cm0_v = v(out)
let agree_mv = 1000*abs(outtm_m5_cm0_v - op1.out0_cm0_v)
let iinp_na = 1e9*abs(i(vsense))
print outtm_m5_cm0_v
print agree_mv
print iinp_na
alter vsense dc = 35m
op
let outtm_35_cm0_v = v(out)
let agree_mv = 1000*abs(outtm_35_cm0_v - op1.out0_cm0_v)
let iinp_na = 1e9*abs(i(vsense))
print outtm_35_cm0_v
print agree_mv
print iinp_na
alter vicm dc = 0.3
alter vsense dc = -5m
op
let outtm_m5_cm3_v = v(out)
let agree_mv = 1000*abs(outtm_m5_cm3_v - op2.out0_cm3_v)
let iinp_na = 1e9*abs(i(vsense))
print outtm_m5_cm3_v
print agree_mv
print iinp_na
alter vsense dc = 35m
op
let outtm_35_cm3_v = v(out)
let agree_mv = 1000*abs(outtm_35_cm3_v - op2.out0_cm3_v)
let iinp_na = 1e9*abs(i(vsense))
print outtm_35_cm3_v
print agree_mv
print iinp_na
.endc
.end
