Apamir supply bench: supply current at full scale
* idd_ua: the mean VDD current over 260-300 us at VSENSE 35 mV, long after the set window, from a
* transient in which EN rises at 10 us from shutdown (EN low at DC, so the hints are of shutdown).

* SOURCES
.include apamir_sources.inc
.param en_dc=0 en_pulsed=1 en_delay=10u
vsense sp cm dc 35m

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save i(vvdd)
tran 0.5u 300u 0 10n
meas tran ivdd_avg avg i(vvdd) from=260u to=300u
let idd_ua = -1e6*ivdd_avg
print idd_ua
.endc
.end
