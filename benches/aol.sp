Apamir aol bench: open-loop DC gain from the loop gain
* Measures the open-loop DC gain for the row aol (figure aol_db, printed by
* the post "python3 -m apamir.post loop" from loop.txt written here).
* apamir_amp is run with its feedback loop closed and 20 pF on OUT; a
* two-injection probe (Middlebrook, Tian) sits between OUT and the
* divider's top DIVT: a 0 V source vi from DIVT to OUT and a 0 A source ii
* into DIVT. Run 1 drives vi (Tv = -v(out)/v(divt)), run 2 drives ii (Ti
* = -ix/(ix + 1), ix the current from OUT through the probe into DIVT);
* T = (Tv Ti - 1)/(Tv + Ti + 2) is the loop gain with both loading
* directions counted, and beta = (v(fb) - v(ref))/v(divt) is the divider's
* ratio from run 1. aol = T / beta at the lowest frequency, so the divider
* keeps loading OUT exactly as in the closed loop. An L/C break with a
* source into DIVT would lift the divider off OUT and read about 5 dB too
* high, passing a failing design (review finding R6); beta comes from the
* same run rather than from the resistor ratio, so the divider's real
* value and its tap's loading are in it.
* Both runs are .ac, 0.1 Hz to 100 MHz at 20 points a decade: 0.1 Hz lies
* far below the dominant pole, so T there is its DC value. The deck writes
* loop.txt (tloop and beta, complex, over frequency) and prints
* aol_db_deck = 20 log10(|T|/|beta|) at 0.1 Hz as a cross-check of the post.
* The operating point: VSENSE 20 mV at common mode 0.1 V (OUT 0.6 V).
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, ITEST into 0.6 V through 1 kohm,
* 20 pF on OUT.

.include ../ip/apamir.spice
.param vdd=1.2

vvdd vdd 0 {vdd}
vicm cm 0 0.1
vsense sp cm dc 20m
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 {vdd}
ren ens en 1k
iiref iref 0 1u
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
vi divt out dc 0 ac 1
ii 0 divt dc 0 ac 0
xdut vdd 0 inp inn ref out divt iref en tm_ofs tm_itail itest apamir_amp

* Start-up hints for the .op (the state long after enable at tt, the pMOS
* levels taken from VDD so that they serve every supply), released
* once the solution converges: a DC solve of a circuit with a latch and
* quasi-floating gates may otherwise settle in a dead or half-on state.
.nodeset v(iref)={vdd-0.395} v(xdut.qp)={vdd-0.497} v(xdut.qn)=0.5
.nodeset v(xdut.xbias.vqp)={vdd-0.497} v(xdut.xbias.vqn)=0.5
.nodeset v(xdut.on)={vdd} v(xdut.enb)=0 v(xdut.tdone)={vdd}
.nodeset v(xdut.qset)=0 v(xdut.tempty)=0
.nodeset v(xdut.xctrl.onb)=0 v(xdut.xctrl.setn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(divt) v(ref) v(xdut.fb) i(vi)
ac dec 20 0.1 100meg
set run_v = $curplot
let tv = -v(out)/v(divt)
let beta = (v(xdut.fb) - v(ref))/v(divt)
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 0.1 100meg
let ix = -i(vi)
let ti = -ix/(ix + 1)
let tv = {$run_v}.tv
let beta = {$run_v}.beta
let tloop = (tv*ti - 1)/(tv + ti + 2)
wrdata loop.txt tloop beta
let aol_db_deck = db(tloop[0]/beta[0])
print aol_db_deck
.endc
.end
