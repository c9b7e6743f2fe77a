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
