Apamir bbm bench: dead time between tg n and tg t at TM_OFS's edges, control and switches alone
* gap_ns is the time from the opening switch's nMOS gate falling through 0.2 VDD to the closing
* switch's rising through it, printed for each edge of TM_OFS: kit-buffer edges, and 100 ns ramps
* through 1 kohm as the other benches drive the pin. The switches' pMOS do not conduct at the
* inputs' 0 to 0.34 V, so the nMOS gates decide.

.param vdd=1.2

* SOURCES
vvdd vdd 0 {vdd}
vfast tmf 0 pwl(0 0 100n 0 100.05n {vdd} 300n {vdd} 300.05n 0)
xbuf tm_fast tmf vdd 0 sg13g2_buf_1
vslow tms 0 pwl(0 0 100n 0 200n {vdd} 300n {vdd} 400n 0)
rslow tms tm_slow 1k
vinp inps 0 0.035
rinp inps inp 5
rinn 0 inn 5

* DUT
* Running state: EN, TDONE and TEMPTY high, TM_ITAIL low
xfast vdd tm_fast 0 vdd vdd onf enbf qsetf qsetbf nonf nonbf tonf tonbf ionf ionbf vdd 0 apamir_ctrl
xslow vdd tm_slow 0 vdd vdd ons enbs qsets qsetbs nons nonbs tons tonbs ions ionbs vdd 0 apamir_ctrl
xtgnf inp g1pf nonf nonbf vdd 0 apamir_tg
xtgtf inn g1pf tonf tonbf vdd 0 apamir_tg
xtgns inp g1ps nons nonbs vdd 0 apamir_tg
xtgts inn g1ps tons tonbs vdd 0 apamir_tg

* Start-up hints: the logic levels of the state above with TM_OFS low, in both copies
.nodeset v(onf)={vdd} v(xfast.onb)=0 v(xfast.setn)=0 v(enbf)=0 v(qsetf)=0 v(qsetbf)={vdd}
.nodeset v(nonf)={vdd} v(nonbf)=0 v(tonf)=0 v(tonbf)={vdd} v(ionf)=0 v(ionbf)={vdd}
.nodeset v(xfast.tm_ofsd1)=0 v(xfast.tm_ofsd)=0 v(xfast.xnon.net1)={vdd}
.nodeset v(xfast.xdly1.net1)={vdd} v(xfast.xdly1.net2)=0 v(xfast.xdly1.net3)={vdd}
.nodeset v(xfast.xdly2.net1)={vdd} v(xfast.xdly2.net2)=0 v(xfast.xdly2.net3)={vdd}
.nodeset v(ons)={vdd} v(xslow.onb)=0 v(xslow.setn)=0 v(enbs)=0 v(qsets)=0 v(qsetbs)={vdd}
.nodeset v(nons)={vdd} v(nonbs)=0 v(tons)=0 v(tonbs)={vdd} v(ions)=0 v(ionbs)={vdd}
.nodeset v(xslow.tm_ofsd1)=0 v(xslow.tm_ofsd)=0 v(xslow.xnon.net1)={vdd}
.nodeset v(xslow.xdly1.net1)={vdd} v(xslow.xdly1.net2)=0 v(xslow.xdly1.net3)={vdd}
.nodeset v(xslow.xdly2.net1)={vdd} v(xslow.xdly2.net2)=0 v(xslow.xdly2.net3)={vdd}
.nodeset v(g1pf)=0.035 v(g1ps)=0.035 v(tm_fast)=0

* WIRE ESTIMATES
* As in ip/apamir_amp.spice
cg1pf g1pf 0 10f
cg1ps g1ps 0 10f
cnonf nonf 0 5f
cnonbf nonbf 0 5f
ctonf tonf 0 5f
ctonbf tonbf 0 5f
cnons nons 0 5f
cnonbs nonbs 0 5f
ctons tons 0 5f
ctonbs tonbs 0 5f

* CONTROL
.control
set num_threads=1
save v(vdd) v(nonf) v(tonf) v(nons) v(tons)
tran 20p 500n
let threshold = 0.2*v(vdd)[0]
meas tran break_fast_rise when v(nonf)=$&threshold fall=1
meas tran make_fast_rise when v(tonf)=$&threshold rise=1
meas tran break_fast_fall when v(tonf)=$&threshold fall=1
meas tran make_fast_fall when v(nonf)=$&threshold rise=1
meas tran break_slow_rise when v(nons)=$&threshold fall=1
meas tran make_slow_rise when v(tons)=$&threshold rise=1
meas tran break_slow_fall when v(tons)=$&threshold fall=1
meas tran make_slow_fall when v(nons)=$&threshold rise=1
let gap_ns = (make_fast_rise - break_fast_rise)*1e9
print gap_ns
let gap_ns = (make_fast_fall - break_fast_fall)*1e9
print gap_ns
let gap_ns = (make_slow_rise - break_slow_rise)*1e9
print gap_ns
let gap_ns = (make_slow_fall - break_slow_fall)*1e9
print gap_ns
.endc
.end
