Apamir model sweep: the full input range, closed-loop response and step on the Verilog-A model
* Run by python3 -m apamir.linearity (make linearity) after a corner's header and the .model card
* apamir_fit that the model bench fitted at that corner. sweep_CM.txt: OUT for VSENSE from -5 to
* +35 mV in 0.5 mV steps at INN = 0, 0.15 and 0.3 V. response.txt: OUT against a 1 V AC input at
* VSENSE 15 mV, INN 0.15 V. step.txt: OUT for an input step from 0 to 35 mV at 20 us and back at
* 120 us, 100 ns edges, INN 0.15 V.

* SOURCES
.include apamir_sources.inc
.param vcm=0.15
vsense sp cm dc 0 ac 1 pwl(0 0 20u 0 20.1u 35m 120u 35m 120.1u 0)

* DUT
ndut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir_fit

* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach cm 0 0.15 0.3
  alter vicm dc = $cm
  dc vsense -5m 35m 0.5m
  wrdata sweep_{$cm}.txt v(out)
end

alter vicm dc = 0.15
alter vsense dc = 15m
ac dec 20 100 10meg
wrdata response.txt v(out)

alter vsense dc = 0
tran 50n 220u 0 50n
wrdata step.txt v(out)
.endc
.end
