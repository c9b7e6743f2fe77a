Apamir enpulse bench: a short EN-low pulse in normal operation
* Measures what one short EN-low pulse does to a running amplifier, for the
* project's rows on EN pulses of 5 ns to 2 us (review finding R13 and the
* second review's case 2): any pulse
* that reaches the logic must empty the timer and give a full set window,
* and the output must settle as after an enable. The run starts in normal
* mode from the .op (EN's DC value and its pulse both start at VDD); EN
* goes low at 5 us for {wpulse} (the pulse's flat low part) with edges of
* 1 ns up to 50 ns and 100 ns above, so a short pulse keeps its full depth;
* the IREF sink follows EN with its 1 us edges, as in every bench. VSENSE
* 20 mV at common mode 0.1 V. The run ends 235 us after the pulse's start
* plus {wpulse}: 200 us after EN's return for the settling read, and margin.
* Writes enable.txt (v(out), v(en), v(ref) over time) and final.txt (the
* .op's v(out), v(ref), v(en)) as the enable bench does, so the post
* "python3 -m apamir.post settle" reads settle_err_pct, t_en being EN's
* rise after the pulse. Prints en_op, out_final, ref_final from the .op,
* and window_us, the time QSET is high after EN's return through VDD/2 (the
* integral of QSET over VDD, so no new window reads 0).
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, 100 Mohm beside the
* IREF sink, ITEST into 0.6 V through 1 kohm, 20 pF on OUT.

.include ../ip/apamir.spice
.param vdd=1.2 wpulse=100n
.param tedge = 'wpulse <= 50n ? 1n : 100n'

vvdd vdd 0 {vdd}
vicm cm 0 0.1
vsense sp cm dc 20m
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 dc {vdd} pulse({vdd} 0 5u {tedge} {tedge} {wpulse} 1)
ren ens en 1k
iiref iref 0 dc 1u pulse(1u 0 5u 1u 1u {wpulse} 1)
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

.tran 0.1u {235u + wpulse} 0 10n

* Start-up hints for the .op (the state long after enable at tt, the pMOS
* levels taken from VDD so that they serve every supply), released
* once the solution converges: a DC solve of a circuit with a latch and
* quasi-floating gates may otherwise settle in a dead or half-on state.
.nodeset v(iref)={vdd-0.395} v(xdut.xamp.qp)={vdd-0.497} v(xdut.xamp.qn)=0.5
.nodeset v(xdut.xamp.xbias.vqp)={vdd-0.497} v(xdut.xamp.xbias.vqn)=0.5
.nodeset v(xdut.xamp.on)={vdd} v(xdut.xamp.enb)=0 v(xdut.xamp.tdone)={vdd}
.nodeset v(xdut.xamp.qset)=0 v(xdut.xamp.tempty)=0
.nodeset v(xdut.xamp.xctrl.onb)=0 v(xdut.xamp.xctrl.setn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(en) v(ref) v(xdut.xamp.qset)
op
let en_op = v(en)
let out_final = v(out)
let ref_final = v(ref)
print en_op
print out_final
print ref_final
wrdata final.txt v(out) v(ref) v(en)
let half = en_op/2
set half_v = "$&half"
run
wrdata enable.txt v(out) v(en) v(ref)
let last = length(time) - 1
let t_end = time[last]
meas tran t_en when v(en)=$half_v rise=1
meas tran qset_int integ v(xdut.xamp.qset) from=$&t_en to=$&t_end
let window_us = 1e6*qset_int/(2*$half_v)
print window_us
.endc
.end
