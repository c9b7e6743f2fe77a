Apamir front bench: gain of the input stage into its QFG-SC load
* B is held at V(A), the balanced level, through a 0 V source whose current is read at 10 Hz,
* where QN follows A through CQN as in operation: first with a 1 V differential AC signal on
* pair 1 (G1P, G1N), then on pair 2 (FB, REF), then with 1 V AC on B itself. gm1 and gm2 are the
* pairs' transconductances into B, rout_mohm the load's output resistance at B, and gain_db =
* 20 log10 (gm1 rout) the stage's open-loop gain at B. Pair 2 subtracts, so gm_ratio = -i1/i2 is
* 1 for matched pairs and negative for a swapped one.
* Real loads: the bias block in its hold state (QSET low) feeds PB, QP and QN, ICOPY sees the
* off test switch to ITEST, inputs come through 5 ohm and REF and FB through 1 kohm.

.include ../ip/apamir_front.spice
.include ../ip/apamir_bias.spice
.include ../ip/apamir_tg.spice
.param vdd=1.2 vcm=0.1

vvdd vdd 0 {vdd}
iiref pb 0 1u
riref pb 0 100Meg
von ons 0 {vdd}
ron ons on 1k
venb enbs 0 0
renb enbs enb 1k
vqset qsets 0 0
rqset qsets qset 1k
vqsetb qsetbs 0 {vdd}
rqsetb qsetbs qsetb 1k
xbias vdd 0 pb on enb qset qsetb qp qn tdone tempty apamir_bias

* pair 1 at the input common mode, pair 2 at the reference
vicm cm 0 {vcm}
vp1 g1ps cm dc 0 ac 0.5
vn1 g1ns cm dc 0 ac 0.5 180
rinp g1ps g1p 5
rinn g1ns g1n 5
vp2 fbs 0 dc 0.2 ac 0
vn2 refs 0 dc 0.2 ac 0
rfb fbs fb 1k
rref refs ref 1k

* tail copy into the off test switch
vion ions 0 0
rion ions ion 1k
vionb ionbs 0 {vdd}
rionb ionbs ionb 1k
xtgi icopy itest ion ionb vdd 0 apamir_tg
vitest itests 0 0.6
ritest itest itests 1k

xdut vdd 0 pb qp qn g1p g1n fb ref a b icopy apamir_front

* B follows A in DC and AC, so that the operating point is solved once. A moves by about 0.15 of
* the pair's input under drive, which changes i(vb) by under 0.1 %.
vb b bq dc 0
eb bq 0 a 0 1

.control
set num_threads=1
op
echo "A $&v(a) V, QN $&v(qn) V, QP $&v(qp) V, PB $&v(pb) V"

* pair 1
ac lin 1 10 10
let i = real(i(vb))
set i1 = $&i

* pair 2
alter @vp1[acmag] = 0
alter @vn1[acmag] = 0
alter @vp2[acmag] = 0.5
alter @vn2[acmag] = 0.5
alter @vn2[acphase] = 180
ac lin 1 10 10
let i = real(i(vb))
set i2 = $&i

* output resistance at B
alter @vp2[acmag] = 0
alter @vn2[acmag] = 0
alter @vb[acmag] = 1
ac lin 1 10 10
let rout_mohm = -1e-6/real(i(vb))

let gm1_us = 1e6*abs($i1)
let gm2_us = 1e6*abs($i2)
let gm_ratio = -$i1/$i2
let gain_db = 20*log10(gm1_us*rout_mohm)
print gm1_us
print gm2_us
print gm_ratio
print rout_mohm
print gain_db
.endc
.end
