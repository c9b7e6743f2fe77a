Apamir settle bench: the unpowered, shutdown and running states for the DC benches' start-up hints
* Not a row's bench: make nodeset runs it at every corner and crossing, at common mode 0 and
* 0.3 V, on the extracted front and on the schematic, and apamir.nodeset writes the hints from
* its listings, each a DC state or the end of a transient: shutdown.txt with EN low, the first
* point of a transient that starts in shutdown; unpowered.txt with VDD at 0 V, the first point of
* a power-up. The transient ramps VDD up from 0 V in 10 us with EN low, raises EN at 15 us and
* runs the enable sequence to its end, and settle.txt holds every node over its last 0.2 us at
* VSENSE 0, so the running state does not depend on where an .op would land. conditions.txt
* gives what the hints are fitted against: the temperature, the supply, the common mode and the
* kit's process and rhigh sheet parameters.

* SOURCES
.include apamir_sources.inc
.param en_dc=0 en_pulsed=1 en_delay=15u
vsense sp cm dc 0

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc
.csparam settle_vdd={vdd} settle_vcm={vcm} settle_nmos_ctl={sg13g2_lv_nmos_ctl} settle_rsh_rhigh={rsh_rhigh}

* CONTROL
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* The hints of the last generation start every solve, and gmin and source stepping stay allowed
* here alone, since this bench makes the hints and the circuit may have changed since. The
* transient fallback is off for the DC listings, so that none comes from it.
option gminsteps=1 srcsteps=1
optran 1 1 1 0 10u 0

* SHUTDOWN
* A sweep of the common mode from 0 V, from the hints at 0 V, each point started from the one
* before: an .op at 0.3 V found no solution at ss_cold from the hints of another circuit, where
* the one at 0 V did.
set vcm_run = "$&settle_vcm"
if settle_vcm > 0
  alterparam apamir_vcm = 0
  reset
  let step = settle_vcm/6
  dc vicm 0 $&settle_vcm $&step
else
  op
end
wrdata shutdown.txt all
let settle_temp = $temp
print settle_temp settle_vdd settle_vcm settle_nmos_ctl settle_rsh_rhigh > conditions.txt

* UNPOWERED
* VDD at 0 V, read in again with the hints of a power-up, the transient's own first point
alterparam apamir_vcm = $vcm_run
alterparam supply_start = 0
alterparam supply_ramp = 10u
reset
alter vvdd dc = 0
op
wrdata unpowered.txt all

* ENABLE SEQUENCE
* The transient's first point may come from the fallback, since the enable sequence does not
* depend on it: with the tolerances below, the point at VDD 0 V found no solution at ss_cold,
* common mode 0.3 V, on the schematic, where the .op above did.
optran 1 1 1 100n 10u 0
* Steps of at most 10 ns and the shared sources' step guides carry the control's edges, as in
* every transient bench (doc/failures.md, item 23); gear with reltol 1e-4 stands behind them.
tran 0.1u 250u 249.8u 10n
if time[length(time) - 1] < 249e-6
  reset
  option method=gear reltol=1e-4
  tran 0.1u 250u 249.8u 10n
end
wrdata settle.txt all
let on_end = v(xdut.xamp.on)[length(time) - 1] / v(vdd)[0]
let out_end = v(out)[length(time) - 1]
print on_end out_end
.endc
.end
