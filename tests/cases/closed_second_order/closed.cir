* Test input for apamir.post bandwidth: a gain of 20 through a second-order low-pass.
* tests/test_measure.py runs it with ngspice -b in a temporary folder.
* H(s) = 20 wn^2 / (s^2 + 2 zeta wn s + wn^2), fn = 50 kHz, zeta = 0.4 (2.7 dB of peaking):
*   f_3dB = fn sqrt(1 - 2 zeta^2 + sqrt((1 - 2 zeta^2)^2 + 1)) = 68.73 kHz.
* Series R, L into C give wn = 1/sqrt(LC) and zeta = R/2 sqrt(C/L). The input is read across
* inp and inn through 5 ohm, as in the Apamir benches.
.param fn=50k zeta=0.4 cx=1n
.param lx={1/((6.283185307179586*fn)**2*cx)} rx={2*zeta*sqrt(lx/cx)}
vsense sp cm dc 0 ac 1
vicm cm 0 0.1
rinp sp inp 5
rinn cm inn 5
rload inp inn 1Meg
e1 a 0 inp inn 20
r1 a b {rx}
l1 b out {lx}
c1 out 0 {cx}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1 100meg
let gain = v(out)/(v(inp) - v(inn))
wrdata closed.txt gain
.endc
.end
