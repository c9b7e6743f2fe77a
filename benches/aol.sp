Apamir aol bench: open-loop DC gain from the loop gain
* aol_db (post "python3 -m apamir.post loop" on loop.txt): T/beta at 0.1 Hz, far below the
* dominant pole, with T from a two-injection probe (Middlebrook, Tian) between OUT and the
* divider's top DIVT and beta = (FB - REF)/DIVT from the same run, so the divider keeps loading
* OUT as in the closed loop. aol_db_deck is the deck's own cross-check. VSENSE 20 mV (OUT 0.6 V).

* SOURCES
.include apamir_sources.inc
vsense sp cm dc 20m
* probe: vi from DIVT to OUT (run 1), ii into DIVT (run 2)
vi divt out dc 0 ac 1
ii 0 divt dc 0 ac 0

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out divt iref en tm_ofs tm_itail itest apamir_amp
.include apamir_nodeset_amp.inc

* CONTROL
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
