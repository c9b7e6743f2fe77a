Apamir noise parts bench: each generator's output noise at 1 kHz
* The noise bench's circuit at one frequency, with ngspice's summary of every generator; the
* post step apamir.noise_parts adds them up by block.

* SOURCES
.include apamir_sources.inc
vsense sp cm dc 20m ac 1

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
* The sparse solver, as KLU breaks .noise in this ngspice. The last argument of noise asks for
* the per-generator densities at every point.
.option sparse
.control
set num_threads=1
noise v(out) vsense lin 1 1k 1k 1
setplot noise1
print all > noise_parts.txt
.endc
.end
