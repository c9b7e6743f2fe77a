* Test input for apamir.post settle: a known exponential after enable.
* tests/test_measure.py runs it with ngspice -b in a temporary folder.
* EN rises 0 -> 1.2 V from 10 to 11 us, so t_en = 10.5 us at VDD/2 = 0.6 V;
* OUT = REF + 0.4 V (1 - exp(-(t - t_en)/50 us)), REF = 0.2 V, final 0.6 V:
* 200 us after EN the error is 100 exp(-4) = 1.8316 %.
* The .op with fin = 1 stands for the final state with EN high.
.param fin=0
ven en 0 dc {1.2*fin} pulse(0 1.2 10u 1u 1u 1 2)
vref ref 0 dc 0.2
bout out 0 v = v(ref) + 0.4*(fin + (1 - fin)*(1 - exp(-max(time - 10.5u, 0)/50u)))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 260u 0 2u
wrdata enable.txt v(out) v(en) v(ref)
alterparam fin=1
reset
op
wrdata final.txt v(out) v(ref) v(en)
.endc
.end
