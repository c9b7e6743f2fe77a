Apamir shutdown bench: supply current with EN low
* idd_ua: the mean VDD current over 80-100 us of a transient that starts from the shutdown
* operating point (EN low, the IREF sink off). iref_ua: the part of it that leaves the IREF pin,
* held at VDD in shutdown, into the off sink's 100 Mohm.

* SOURCES
.include apamir_sources.inc
.param en_dc=0
vsense sp cm dc 20m

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
save i(vvdd) @riref[i]
tran 0.5u 100u 0 20n
meas tran ivdd_avg avg i(vvdd) from=80u to=100u
meas tran iref_avg avg @riref[i] from=80u to=100u
let idd_ua = -1e6*ivdd_avg
let iref_ua = 1e6*iref_avg
print idd_ua
print iref_ua
.endc
.end
