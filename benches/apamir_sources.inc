* Sources every Apamir bench shares. A deck sets its own VSENSE source (sp to
* cm) and overrides the parameters below after the include; signoff's own
* .param lines come last and win.

* SUPPLY
* Edges and ramps at 1 s, beyond every run, leave a source constant.
.param vdd=1.2 supply_start={vdd} supply_ramp=1
vvdd vdd 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})

* SHUNT
.param vcm=0.1
vicm cm 0 {vcm}
rinp sp inp 5
rinn cm inn 5

* REF
vref refs 0 0.2
rref refs ref 1k

* EN AND THE REFERENCE SINK
* Levels are shares of VDD (1 high, 0 low). The 1 uA sink follows EN with
* 1 us edges, as the chip's reference does.
.param en_dc=1 en_initial={en_dc} en_pulsed={en_dc} en_delay=1 en_edge=100n
.param en_width=1 en_period=2 iref_delay={en_delay}
ven ens 0 dc {en_dc*vdd} pulse({en_initial*vdd} {en_pulsed*vdd} {en_delay} {en_edge} {en_edge} {en_width} {en_period})
ren ens en 1k
iiref iref 0 dc {en_dc*1u} pulse({en_initial*1u} {en_pulsed*1u} {iref_delay} 1u 1u {en_width} {en_period})
riref iref 0 100Meg

* STEP GUIDES
* The kit's PSP model has no voltage limiting, and ngspice restarts a rejected step of an OSDI
* device from the failed iterate, so a step that spans a flip of the control stops the run for
* good. Each edge of EN and TM_OFS therefore gets a guide: a source with a corner every 2 ns from
* 4 ns before the edge to 100 ns after it, which every step must land on. The 100 ns cover the
* timer's discharge and the latch's set that follow an EN edge. The guides load nothing.
.param guide_edge=2n
.param guide_en_n={ceil((en_edge + 104n)/(4*guide_edge)) + 1}
vguide1 guide1 0 pulse(0 1 {max(en_delay - 4n, 0)} {guide_edge} {guide_edge} {guide_edge} {4*guide_edge} {guide_en_n})
vguide2 guide2 0 pulse(0 1 {en_delay + en_edge + en_width - 4n} {guide_edge} {guide_edge} {guide_edge} {4*guide_edge} {guide_en_n})

* TEST PINS
.param offset_mode=0 offset_mode_pulsed={offset_mode} offset_mode_delay=1 tail_mode=0
vtmo tmos 0 dc {offset_mode*vdd} pulse({offset_mode*vdd} {offset_mode_pulsed*vdd} {offset_mode_delay} 100n 100n 1 2)
rtmo tmos tm_ofs 1k
vguide3 guide3 0 pulse(0 1 {max(offset_mode_delay - 4n, 0)} {guide_edge} {guide_edge} {guide_edge} {4*guide_edge} {ceil(204n/(4*guide_edge)) + 1})
vtmi tmis 0 {tail_mode*vdd}
rtmi tmis tm_itail 1k

* ITEST AND LOAD
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
