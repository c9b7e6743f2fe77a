Apamir front bench: gain of the input stage into its QFG-SC load
* B is held at V(A), the balanced level, through a 0 V source whose current is read at 10 Hz,
* where QN follows A through CQN as in operation: first with a 1 V differential AC signal on
* pair 1 (G1P, G1N), then on pair 2 (FB, REF), then with 1 V AC on B itself. gm1 and gm2 are the
* pairs' transconductances into B, rout_mohm the load's output resistance at B, and gain_db =
* 20 log10 (gm1 rout) the stage's open-loop gain at B. Pair 2 subtracts, so gm_ratio = -i1/i2 is
* 1 for matched pairs and negative for a swapped one.
* B is a regulated cascode: the regulator holds XB at XA, so the pair's current into XB leaves
* through M6B into B and rout is the fold source's output resistance beside the regulated
* cascode's, each of the order of 1 Gohm. The readings at 10 Hz agree with those at 0.1 Hz to
* 0.01 % (ss_cold, schematic), so the regulator's own pole does not enter them.
* Real loads: the bias block in its hold state (QSET low) feeds PB, QP and QN, ICOPY sees the
* off test switch to ITEST, inputs come through 5 ohm and REF and FB through 1 kohm.
*
* The row's bound comes from the aol row: the amplifier's open-loop gain is the front's gain at B
* times the output stage's, so a front below 70 dB less the output stage's gain fails aol. The
* output stage sits beside the front here, alone, with B set by a DC servo that holds OUT at
* 0.6 V, the divider and 20 pF on OUT, and out_db is its gain from B to OUT at 10 Hz. On the
* schematic (`signoff sim signoff/apamir_front.toml front --schematic` at each corner) it is
* 34.2 dB at tt, 36.7 dB at ss_cold, 30.5 dB at ff_hot and 32.5 dB at sf_hot. The bound takes
* the smallest, as before from the hot corners: 70 - 30.5 = 39.5 dB. In the amplifier B also
* carries the output stage's shutdown switch, whose leakage (4 nS at ff_hot) lowers the front's
* gain at B below the figure read here, so the row is a necessary condition of aol and not a
* sufficient one.

.include ../ip/apamir_front.spice
.include ../ip/apamir_bias.spice
.include ../ip/apamir_tg.spice
.include ../ip/apamir_out.spice
.include ../ip/apamir_div.spice
.param vdd=1.2 vcm=0.1

* SOURCES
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

* DUT
xdut vdd 0 pb qp qn g1p g1n fb ref a b icopy apamir_front

* B follows A in DC and AC, so that the operating point is solved once. A moves by about 0.15 of
* the pair's input under drive, which changes i(vb) by under 0.1 %.
vb b bq dc 0
eb bq 0 a 0 1

* output stage alone: its B is held by the servo in DC and driven through 1 F in AC; 1e12 H
* keeps the servo out of the 10 Hz reading. The servo is bounded to 0.2-0.8 V, because an
* unbounded one can settle with OUT at VSS and B far below it.
xout vdd 0 pb bo out enb apamir_out
xdiv out fbo refo 0 apamir_div
vrefo refos 0 0.2
rrefo refos refo 1k
cout out 0 20p
bservo servo 0 v = 0.2 + 0.6/(1 + exp(-2000*(v(out) - 0.6)))
lservo servo bo 1e12
vbo bac 0 dc 0 ac 0
cbo bac bo 1

* CONTROL
.control
set num_threads=1
op
echo "A $&v(a) V, QN $&v(qn) V, QP $&v(qp) V, PB $&v(pb) V, OUT $&v(out) V, output stage B $&v(bo) V"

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
let rout = -1e-6/real(i(vb))
set rout = $&rout

* output stage
alter @vb[acmag] = 0
alter @vbo[acmag] = 1
ac lin 1 10 10
let out_db = db(v(out)/v(bo))

let gm1_us = 1e6*abs($i1)
let gm2_us = 1e6*abs($i2)
let gm_ratio = -$i1/$i2
let rout_mohm = $rout
let gain_db = 20*log10(gm1_us*rout_mohm)
print gm1_us
print gm2_us
print gm_ratio
print rout_mohm
print gain_db
print out_db
.endc
.end
