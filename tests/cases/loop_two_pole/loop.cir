* Test input for apamir.post loop: a two-pole loop with a bilateral break point.
* tests/test_measure.py runs it with ngspice -b in a temporary folder.
* Loop: A(s) = 1000/((1+s/2pi10)(1+s/2pi1k)), beta = 1k/(19k+1k) = 0.05,
* source Zx = 10k (rx), load Zy = 20k || 10n at DIVT, so
*   T = A beta Zy/(Zx+Zy): T(0) = 33.3, crossover 315.04 Hz, margin 66.81 deg.
* Probe as in the Apamir benches: vi from OUT to DIVT, ii into DIVT.
.param a0=1000 p1=10 p2=1k rx=10k cl=10n
e1 a 0 0 fb {a0}
r1 a b 1k
c1 b 0 {1/(6.283185307179586*1k*p1)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1/(6.283185307179586*1k*p2)}
e3 xi 0 d 0 1
rx xi out {rx}
vi divt out dc 0 ac 1
ii 0 divt dc 0 ac 0
cl divt 0 {cl}
rt divt fb 19k
rb fb 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* run 1: voltage injection
ac dec 10 0.1 1meg
let tv = -v(out)/v(divt)
let beta = v(fb)/v(divt)
* run 2: current injection
alter vi acmag=0
alter ii acmag=1
ac dec 10 0.1 1meg
let ix = -i(vi)
let iy = ix + 1
let ti = -ix/iy
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let beta = ac1.beta
wrdata loop.txt tloop beta
.endc
.end
