Apamir model bench: the closed loop, on transistors or on the model
* Run by python3 -m apamir.model twice: on the whole amplifier (after the corner's header and the
* run's netlists), then with model=1 and the DUT section below replaced by the Verilog-A model's
* instance of the fitted .model card apamir_fit. The sources, loads and input points are the
* same. Each point is one .op, at VSENSE = 0, -5, 5, 15, 25 and 35 mV and INN = 0.15, 0 and
* 0.3 V, and prints a line
*   point VCM VSENSE OUT REF IDD IREF BAD
* (volts and amperes, IDD drawn from VDD; BAD is 1 where the transistors' .op is not the running
* state, the gain bench's test). loop_ac.txt holds OUT against a 1 V AC input at VSENSE 15 mV,
* INN 0.15 V.

* SOURCES
.include apamir_sources.inc
.param vcm=0.15 model=0
.csparam model={model}
vsense sp cm dc 0 ac 1

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if model = 0
  save v(out) v(ref) v(iref) i(vvdd) v(xdut.xamp.on) v(xdut.xamp.qset) v(xdut.xamp.tempty) v(vdd)
else
  save v(out) v(ref) v(iref) i(vvdd)
end

alter vsense dc = 15m
ac dec 20 100 10meg
wrdata loop_ac.txt v(out)

* The start-up hints follow {vcm}, so each new common mode is parsed again.
set parsed = 0.15
foreach cm 0.15 0 0.3
  if abs($cm - $parsed) > 1e-6
    alterparam vcm = $cm
    reset
    set parsed = $cm
  end
  foreach vs 0 -5m 5m 15m 25m 35m
    alter vsense dc = $vs
    op
    let bad = 0
    if model = 0
      let bad = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
    end
    let out = v(out)
    let ref = v(ref)
    let idd = -i(vvdd)
    let pin = v(iref)
    echo point $cm $vs $&out $&ref $&idd $&pin $&bad
  end
end
.endc
.end
