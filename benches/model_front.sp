Apamir model bench: the input stage's pairs, output current and tail copy
* Block runs for the model's input stage, run by python3 -m apamir.model after the corner's header,
* the run's netlists and start-up hints of the running state. The bias block sits in its hold
* state and feeds the front as in the amplifier. B is held at V(A), the balanced level, through vb,
* whose current is the stage's output current into B.
* Both pairs are swept together (G1P - G1N = FB - REF = vd), so that the output current stays far
* below the fold sources' 0.5 uA, where it clips. Each pair in turn is then driven 10 mV ahead of
* the other, which gives its own transconductance along the sweep. pairs_both_CM.txt,
* pairs_p1_CM.txt and pairs_p2_CM.txt hold i(vb) for the three cases at INN = 0, 0.15 and 0.3 V.
* rout_up.txt and rout_down.txt hold i(vb) against B - A, push.txt i(vb) with pair 1 alone driven
* down to -60 mV, swing.txt i(vb) against B - A down to B = 10 mV with pair 1 60 mV ahead. The deck
* prints vb_rest_v (A) and itest_ua (ITEST with the copy switch on, ITEST at 0.6 V).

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

* pair 1: G1N at INN, G1P = INN + vd + vp1; pair 2: FB = REF + vd + vp2
vinn inn 0 {vcm}
vd d 0 0
vp1 d1 d 0
vp2 d2 d 0
e1 g1ps inn d1 0 1
rinp g1ps g1p 5
rinn inn g1n 5
vref refs 0 0.2
rref refs ref 1k
e2 fbs refs d2 0 1
rfb fbs fb 1k

* tail copy through its switch into ITEST at 0.6 V, off until the last run
vion ions 0 0
rion ions ion 1k
vionb ionbs 0 {vdd}
rionb ionbs ionb 1k
vitest itests 0 0.6
ritest itest itests 1k

* DUT
xbias vdd 0 iref on enb qset qsetb qp qn tdone tempty apamir_bias
xfront vdd 0 iref qp qn g1p g1n fb ref a b icopy apamir_front
xtgi icopy itest ion ionb vdd 0 apamir_tg
vb b bq 0
eb bq 0 a 0 1

* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vb) v(a) i(vitest)
op
let vb_rest_v = v(a)
print vb_rest_v
set rest = "$&vb_rest_v"

* output resistance at B
dc vb 0 20m 5m
wrdata rout_up.txt i(vb)
dc vb 0 -20m -5m
wrdata rout_down.txt i(vb)

* Each sweep starts where the last one ended: a step of tens of mV from a solved point costs
* hundreds of iterations, a small one a few.
set last = 0.15
foreach cm 0.15 0 0.3
  if $cm < $last
    dc vinn $last $cm -25m
  end
  if $cm > $last
    dc vinn $last $cm 25m
  end
  set last = $cm
  alter vinn dc = $cm
  dc vd 0 -40m -5m
  dc vd -40m 60m 5m
  wrdata pairs_both_{$cm}.txt i(vb)
  alter vp1 dc = 10m
  dc vd 60m -40m -5m
  wrdata pairs_p1_{$cm}.txt i(vb)
  alter vp1 dc = 0
  alter vp2 dc = 10m
  dc vd -40m 60m 5m
  wrdata pairs_p2_{$cm}.txt i(vb)
  alter vp2 dc = 0
end

* output swing at B
* The regulated cascode's regulator saturates at the push limit, where steps above 2.5 mV cost
* thousands of iterations.
dc vinn 0.3 0.15 -25m
alter vinn dc = 0.15
dc vp1 0 -60m -2.5m
wrdata push.txt i(vb)
alter vp1 dc = 60m
let floor = 10m - $rest
dc vb 0 $&floor -10m
wrdata swing.txt i(vb)
alter vp1 dc = 0

* tail copy
alter vion dc = $&supply
alter vionb dc = 0
op
let itest_ua = 1e6*i(vitest)
print itest_ua
.endc
.end
