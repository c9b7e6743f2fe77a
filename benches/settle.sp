Apamir settle bench: the running state for the DC benches' start-up hints
* Not a row's bench: make nodeset runs it at each corner and at common mode 0
* and 0.3 V, and apamir.nodeset writes the DC benches' hints from settle.txt,
* every node over the last 0.2 us at VSENSE 0. As in the enable bench, the
* .op has EN high, from the hints' last generation; the transient starts with
* EN low, which clears the control latch and the timer into shutdown, raises
* EN at 5 us and runs the enable sequence to its end, so the listing does not
* depend on where the .op landed.

.include ../ip/apamir.spice
.param vdd=1.2 vcm=0

* SOURCES
vvdd vdd 0 {vdd}
vicm cm 0 {vcm}
vsense sp cm dc 0
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 dc {vdd} pulse(0 {vdd} 5u 100n 100n 1 2)
ren ens en 1k
iiref iref 0 dc 1u pulse(0 1u 5u 1u 1u 1 2)
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p

* DUT
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

* the hints this bench makes, from their last generation: the .op starts near the running state
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
* gear and reltol 1e-4 carry the ss_cold enable edge (doc/failures.md, item 3); with them alone
* the run at tt, common mode 0 stopped at 29 us (timestep too small), and a charge tolerance
* of 1e-16 C let it through. A second try with trap steps stands behind it.
option method=gear reltol=1e-4 chgtol=1e-16
tran 0.1u 250u 249.8u 20n
if time[length(time) - 1] < 249e-6
  reset
  option method=trap reltol=1e-4 chgtol=1e-14
  tran 0.1u 250u 249.8u 20n
end
set wr_vecnames
set wr_singlescale
wrdata settle.txt all
let on_end = v(xdut.xamp.on)[length(time) - 1] / v(vdd)[0]
let out_end = v(out)[length(time) - 1]
print on_end out_end
.endc
.end
