Apamir noise bench: input-referred noise density
* en_nv: .noise at OUT referred to VSENSE, the density at 1 kHz in nV/rtHz, at VSENSE 20 mV.
* The sparse solver, as KLU breaks .noise in this ngspice.

* SOURCES
.include apamir_sources.inc
vsense sp cm dc 20m ac 1

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.option sparse
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsense dec 20 10 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
let at_1k = abs(frequency - 1k) lt 1
let en_nv = 1e9*mean(inoise_spectrum*at_1k)/mean(at_1k)
print en_nv
.endc
.end
