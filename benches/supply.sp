Apamir supply bench: supply current at full scale
* Measures the supply current for the row supply_current (figure idd_ua).
* A transient, since a latch solved by an .op may sit in either state: EN
* rises at 10 us from shutdown (100 ns edge), VSENSE is 35 mV (full scale,
* OUT 0.9 V) at common mode 0.1 V, and idd_ua is the mean current drawn
* from VDD over 260-300 us, long after the set window (40-90 us after EN)
* and the output's settling, so no charging current is counted.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm with 100 ns edges, the
* IREF sink following EN with a 1 us edge and 100 Mohm beside it (the
* sink's 1 uA is not drawn from VDD by the bench), ITEST into 0.6 V through
* 1 kohm, 20 pF on OUT.

.include ../ip/apamir.spice
.param vdd=1.2 vcm=0.1

vvdd vdd 0 {vdd}
vicm cm 0 {vcm}
vsense sp cm dc 35m
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 dc 0 pulse(0 {vdd} 10u 100n 100n 1 2)
ren ens en 1k
iiref iref 0 dc 0 pulse(0 1u 10u 1u 1u 1 2)
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

.control
set num_threads=1
save i(vvdd)
tran 0.5u 300u 0 20n
meas tran ivdd_avg avg i(vvdd) from=260u to=300u
let idd_ua = -1e6*ivdd_avg
print idd_ua
.endc
.end
