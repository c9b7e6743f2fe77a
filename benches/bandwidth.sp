Apamir bandwidth bench: closed-loop bandwidth with 20 pF
* bw_khz (post "python3 -m apamir.post bandwidth" on closed.txt): the first frequency at which
* OUT / (INP - INN) falls 3 dB below its value at 1 Hz, from .ac with 20 pF on OUT. gain_dc is the
* same run's closed-loop gain at 1 Hz, a cross-check. VSENSE 20 mV, common mode 0.1 V.

* SOURCES
.include apamir_sources.inc
vsense sp cm dc 20m ac 1

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp) v(inn) v(vdd) v(xdut.xamp.on) v(xdut.xamp.qset) v(xdut.xamp.tempty) i(vvdd)
op
* the running state, as in the gain bench: ON high, QSET and TEMPTY low, VDD supplying
let bad = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
if bad gt 0
  echo "bandwidth bench: the operating point is not the running state (ON high, QSET and TEMPTY low, VDD supplying): no figure is written"
else
  ac dec 50 1 100meg
  let gain = v(out)/(v(inp) - v(inn))
  wrdata closed.txt gain
  let gain_dc = mag(gain[0])
  print gain_dc
end
.endc
.end
