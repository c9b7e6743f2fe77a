Apamir model bench: output stage, divider and IREF pin
* Block runs for the model's output stage, run by python3 -m apamir.model after the corner's
* header, the run's netlists and start-up hints. The bias block sits in its hold state and feeds
* the output stage's pull-up. OUT and B are forced by sources, and the divider hangs between OUT
* and REF as in the amplifier.
* pullup_up.txt, pullup_down.txt: the pull-up's current, FB and the current into REF against OUT.
* sink_OUT.txt: the common source's current and B's leakage (i(vb)) against B, at OUT = 0.03,
* 0.1, 0.5 and 0.9 V. iref.txt: the IREF pin against the reference current.

* SOURCES
.param vdd=1.2 vcm=0.15
.csparam supply={vdd}
vvdd vdd 0 {vdd}
iiref iref 0 1u
riref iref 0 100Meg
von ons 0 {vdd}
ron ons on 1k
venb enbs 0 0
renb enbs enb 1k
vqset qsets 0 0
rqset qsets qset 1k
vqsetb qsetbs 0 {vdd}
rqsetb qsetbs qsetb 1k
vout out 0 0.5
vb b 0 0.45
vref ref 0 0.2

* DUT
xbias vdd 0 iref on enb qset qsetb qp qn tdone tempty apamir_bias
xout vdd 0 iref b out enb apamir_out
xdiv out fb ref 0 apamir_div

* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) i(vref) i(vb) v(iref) @n.xout.xmpu.nsg13_lv_pmos[ids] @n.xout.xmcs8.nsg13_lv_nmos[ids]
op

* pull-up and divider
let top = supply - 2m
dc vout 0.5 $&top 4m
wrdata pullup_up.txt @n.xout.xmpu.nsg13_lv_pmos[ids] v(fb) i(vref)
dc vout 0.5 4m -4m
wrdata pullup_down.txt @n.xout.xmpu.nsg13_lv_pmos[ids] v(fb) i(vref)

* common source
foreach level 0.5 0.9 0.1 0.03
  alter vout dc = $level
  dc vb 0.45 0.8 5m
  wrdata sink_up_{$level}.txt @n.xout.xmcs8.nsg13_lv_nmos[ids] i(vb)
  dc vb 0.45 0.2 -5m
  wrdata sink_down_{$level}.txt @n.xout.xmcs8.nsg13_lv_nmos[ids] i(vb)
end

* IREF pin
dc iiref 0.9u 1.1u 0.1u
wrdata iref.txt v(iref)
.endc
.end
