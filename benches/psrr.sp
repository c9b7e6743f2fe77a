Apamir psrr bench: supply rejection referred to the input
* psrr_dc_db and psrr_1k_db = 20 log10(|A_sense| / |A_supply|) at 10 mHz and at 1 kHz, from two
* .ac runs at the same operating point: A_sense = OUT / (INP - INN) with the ripple on VSENSE,
* A_supply = OUT / VDD with the ripple on VDD. 10 mHz, three decades below the rejection's first
* corner (tens of Hz), stands for DC. VSENSE 20 mV (OUT 0.6 V), common mode 0.1 V, 20 pF on OUT.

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
save v(out) v(inp) v(inn) v(vdd) v(xdut.xamp.on) v(xdut.xamp.qset) v(xdut.xamp.tempty) i(vvdd)
op
* the running state, as in the gain bench: ON high, QSET and TEMPTY low, VDD supplying
let bad = (v(xdut.xamp.on) lt 0.9*v(vdd)) + (v(xdut.xamp.qset) gt 0.1*v(vdd)) + (v(xdut.xamp.tempty) gt 0.1*v(vdd)) + (i(vvdd) gt 0)
if bad gt 0
  echo "psrr bench: the operating point is not the running state (ON high, QSET and TEMPTY low, VDD supplying): no figure is printed"
else
  * ripple on VSENSE
  ac dec 10 10m 1k
  set sense_run = $curplot
  let a_sense = v(out)/(v(inp) - v(inn))

  * ripple on VDD
  alter vsense acmag = 0
  alter vvdd acmag = 1
  ac dec 10 10m 1k
  let a_supply = v(out)/v(vdd)
  let a_sense = {$sense_run}.a_sense
  let last = length(frequency) - 1
  * dec 10 from 10 mHz puts the last point on 1 kHz exactly
  if abs(frequency[last] - 1k) gt 1m
    echo "psrr bench: the last point of the sweep is not 1 kHz: no figure is printed"
  else
    let psrr_dc_db = db(a_sense[0]/a_supply[0])
    let psrr_1k_db = db(a_sense[last]/a_supply[last])
    let a_sense_dc = mag(a_sense[0])
    print a_sense_dc
    print psrr_dc_db
    print psrr_1k_db
  end
end
.endc
.end
