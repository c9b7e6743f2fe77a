Test input for model/apamir.va: the pins of the model with its default (typical) parameters
* tests/test_model.py compiles the model into the run folder and runs this deck with ngspice -b.
* Sources as in every Apamir bench (apamir_sources.inc). Each .op prints OUT, REF, the supply
* current and ITEST's current in one line:
*   state NAME OUT REF IDD ITEST
.include ../../../benches/apamir_sources.inc
.param vcm=0.15
vsense sp cm dc 20m
ndut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir_typical
.model apamir_typical apamir_va
.control
pre_osdi apamir.osdi
set num_threads=1
save v(out) v(ref) i(vvdd) i(vitest)
op
let out = v(out)
let ref = v(ref)
let idd = -i(vvdd)
let itest = i(vitest)
echo state normal $&out $&ref $&idd $&itest
alter vtmo dc = 1.2
op
let out = v(out)
let ref = v(ref)
let idd = -i(vvdd)
let itest = i(vitest)
echo state offset $&out $&ref $&idd $&itest
alter vtmo dc = 0
alter vtmi dc = 1.2
op
let out = v(out)
let ref = v(ref)
let idd = -i(vvdd)
let itest = i(vitest)
echo state tail $&out $&ref $&idd $&itest
alter vtmi dc = 0
alter ven dc = 0
alter iiref dc = 0
op
let out = v(out)
let ref = v(ref)
let idd = -i(vvdd)
let itest = i(vitest)
echo state shutdown $&out $&ref $&idd $&itest
alter ven dc = 1.2
alter iiref dc = 1u
alter vsense dc = 0
op
let out = v(out)
let ref = v(ref)
let idd = -i(vvdd)
let itest = i(vitest)
echo state zero $&out $&ref $&idd $&itest
.endc
.end
