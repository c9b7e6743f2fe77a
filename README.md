# Apamir

Apamir is a micropower current-sense amplifier IP with a fixed gain of 20 V/V, for the charger
and fuel-gauge path of a power-management chip on IHP SG13G2 (Apamir specification, section 1).
It amplifies the drop across a low-side shunt, VSENSE = INP - INN from -5 to +35 mV at an input
common mode of 0 to 0.3 V, as OUT = REF + 20 VSENSE: 0.1 to 0.9 V about a 0.2 V reference, into
20 pF. It runs from 1.08 to 1.32 V over -20 to 85 C and draws about 6.5 uA (limit 12 uA).

Its mark is the quasi-floating-gate self-cascode (QFG-SC) mirror (Apamir specification,
section 2): the upper device of each self-cascode takes its gate through a cap_cmim and a cut-off
pMOS, which lowers its effective threshold, so that both devices saturate: near-cascode output
resistance at self-cascode headroom. Every tail, fold source and the input stage's load are
QFG-SC mirrors; their quasi-floating nodes (QP for the pMOS, QN for the nMOS load) are set to
their levels in a timed window at enable and held by a biased set device after it.

State: every part of the specification is built. Every block is on transistors (hand-written
SPICE, sg13_lv devices, rhigh, cap_cmim, the control in the kit's sg13g2 standard cells at
transistor level); the input stage and its load (apamir_front) are drawn and extracted, and the
whole run simulates that extracted netlist. The Verilog-A model takes its parameters from block
runs at each corner and agrees with the transistors' closed-loop gain within 0.23 % (limit 0.5 %);
the control logic passes its reset test and its bench around the model in Icarus, and goes
through the stock OpenROAD flow routed with no violation and 0.060 ns of slack at the slow and
fast corners with a 5 % derate. Every gating row of the specification is met at the four corners,
offset on all 240 mismatch runs (|mean| + 3 sigma 2.80 mV at worst, sf_hot; limit 6 mV), and
every transient bench runs to its end at the four corners and at the nine crossings
(doc/crossings.rst). In shutdown the amplifier draws 17 nA at tt and 150 nA at ff_hot (row
shutdown_current, leakage). The datasheet is doc/datasheet.md. Open in signoff/pending, each with
its figure and three recorded attempts: the project's own rows gain_mismatch (19.660 V/V at tt,
against 19.7; larger lower stacks meet it, but their transients cost more CPU than the whole run
may take) and shutdown_current (0.150 uA at ff_hot, against 0.1 uA; doc/failures.md, items 22
and 34). The stretch row noise, which gates nothing, is missed at tt, ff_hot and sf_hot (174.2
nV/rtHz at worst, against 150); cmrr is met (81.7 dB at worst, sf_hot).

## Results

Each row of the specification (Apamir specification, section 8, as locked in
signoff/apamir.limits.toml) and of the project's own (signoff/apamir.toml, for the design
review's findings: doc/design_review.rst), at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C),
ff_hot (1.32 V, 85 C) and sf_hot (1.08 V, 85 C), with fixed-seed mismatch where a row asks.

<!-- results: begin -->
From the whole run `signoff run signoff/apamir.toml` of 2026-12-26; every figure is signoff's,
with the extracted netlist of apamir_front (drawn and extracted, its wiring capacitance included) and every other analog block on its schematic, with estimated wire loads. Written by `python3 -m apamir.table` (make table).

| row | limit | worst | where | state | from |
|---|---|---|---|---|---|
| function_tt | at most 2 | 0.16581 % of span | tt | met | extracted apamir_front |
| function | at most 2 | 0.6819 % of span | ff_hot | met | extracted apamir_front |
| gain | at least 19.7, at most 20.3 | 19.96 V/V | ff_hot vcm=0 | met | extracted apamir_front |
| aol | at least 70 | 98.371 dB | ff_hot | met | extracted apamir_front |
| offset | at least -6, at most 6 | -2.8049 mV | sf_hot vcm=0, 3sigma of 30 samples | met | extracted apamir_front |
| phase_margin | at least 50 | 69.481 deg | ff_hot vsense=0.035 | met | extracted apamir_front |
| enable_settling | at most 1 | 3.3097e-05 % | tt | met | extracted apamir_front |
| offset_testmode | at most 1 | 0.004 mV | ff_hot | met | extracted apamir_front |
| supply_current | at most 12 | 6.5461 uA | tt | met | extracted apamir_front |
| model_gain | at most 0.5 | 0.22804 % | ff_hot | met | model against the transistors, extracted apamir_front |
| noise | at most 150 | 174.17 nV/rtHz | sf_hot | missed (stretch row, gates nothing) | extracted apamir_front |
| cmrr | at least 80 | 81.659 dB | sf_hot | met | extracted apamir_front |
| tail_copy | no limit | 0.99993 A/A | tt | measured (stretch row, no limit) | extracted apamir_front |
| logic_bench | at most 0 | 0 | tt | met | RTL in Icarus around the model |
| logic_slack | at least 0 | 0.0597 ns | tt | met | stock OpenROAD flow on the RTL |
| logic_routed | at most 0 | 0 | tt | met | stock OpenROAD flow on the RTL |
| gain_mismatch | at least 19.7, at most 20.3 | 19.66 V/V | tt vcm=0, 3sigma of 30 samples | missed, pending | extracted apamir_front |
| headroom_ss_hot | at least 0 | 29.583 mV | ss_cold temp=85 | met | extracted apamir_front |
| ref_current | at most 0.35 | 0.33077 uA | ff_hot | met | extracted apamir_front |
| headroom | at least 0 | 19.163 mV | ff_hot | met | extracted apamir_front |
| hold_balance | at most 10 | 0.12923 mV | sf_hot | met | extracted apamir_front |
| qfg_set | at most 10 | 0.0065233 mV | ff_hot | met | extracted apamir_front |
| qfg_set_p | at most 10 | 0.14962 mV | ss_cold | met | extracted apamir_front |
| qfg_held | at most 10 | 0.025152 mV | ss_cold | met | extracted apamir_front |
| qfg_held_p | at most 10 | 0.12938 mV | sf_hot | met | extracted apamir_front |
| set_window | at least 40, at most 90 | 52.943 us | ff_hot | met | extracted apamir_front |
| iref_pin_low | at least -0.05 | 0.61611 V | ss_cold | met | extracted apamir_front |
| iref_pin_high | at most 1.37 | 1.32 V | ff_hot | met | extracted apamir_front |
| powerup_set | at most 10 | 0.050641 mV | ss_cold | met | extracted apamir_front |
| enpulse_settling | at most 1 | 3.6983e-05 % | tt wpulse=5e-09 | met | extracted apamir_front |
| enpulse_window | at least 40 | 49.304 us | ff_hot wpulse=5e-08 | met | extracted apamir_front |
| tail_copy_5pct | at least 0.95, at most 1.05 | 0.9999 A/A | sf_hot | met | extracted apamir_front |
| qfgsc_rout | at least 5 | 6.4143 x | sf_hot | met | schematic (bias block and the fold source's devices) |
| qfgsc_compliance | at most 200 | 165.9 mV | sf_hot | met | schematic (bias block and the fold source's devices) |
| break_before_make | at least 0.3 | 0.5624 ns | ff_hot | met | schematic (control and switches) |
| model_gain_vv | at least 19.7, at most 20.3 | 19.987 V/V | ff_hot | met | model fitted to block runs, extracted apamir_front |
| shutdown_current | at most 0.1 | 0.14987 uA | ff_hot | missed, pending | extracted apamir_front |
| bandwidth | no limit | 65.481 kHz | tt | measured (stretch row, no limit) | extracted apamir_front |
| psrr_dc | no limit | 86.247 dB | tt | measured (stretch row, no limit) | extracted apamir_front |
| psrr_1k | no limit | 55.106 dB | tt | measured (stretch row, no limit) | extracted apamir_front |
| inp_current | no limit | -0.1951 nA | tt vcm=0 vsense=0 | measured (stretch row, no limit) | extracted apamir_front |
| inn_current | no limit | -0.19512 nA | tt vcm=0 vsense=0 | measured (stretch row, no limit) | extracted apamir_front |
| swing_low | no limit | 4.5447 mV | tt | measured (stretch row, no limit) | extracted apamir_front |
| swing_high | no limit | 9.7598 mV | tt | measured (stretch row, no limit) | extracted apamir_front |
| enable_out_min | no limit | -0.0012405 V | tt | measured (stretch row, no limit) | extracted apamir_front |
| enable_out_max | no limit | 0.78172 V | tt | measured (stretch row, no limit) | extracted apamir_front |
| mode_normal | no limit | -1.3187 mV | tt | measured (stretch row, no limit) | extracted apamir_front |
| mode_offset | no limit | -1.3186 mV | tt | measured (stretch row, no limit) | extracted apamir_front |
| mode_tail | no limit | 0.99222 uA | tt | measured (stretch row, no limit) | extracted apamir_front |
| mode_both | no limit | -1.3185 mV | tt | measured (stretch row, no limit) | extracted apamir_front |
<!-- results: end -->

That run is the clean-clone `.ci/run` of 2026-12-26 at commit 5e00fa1 (23.8 minutes on 8 cores,
the first few shared with the end of `make crossings`; 144.3 minutes of user CPU). The datasheet's curves (doc/datasheet.md,
`make plots`, by `python3 -m apamir.plots`) come from the same run, except the model's, which come
from `make linearity` (doc/linearity.rst).

## Use

Two commands do all the set-up and checking on a fresh machine (Debian with the IHP SG13G2 kit
under PDK_ROOT, and ngspice, signoff, OpenVAF, OpenROAD and the stock OpenROAD flow installed):

    make function     # the main job: the whole amplifier's transient at tt, with its figures
    .ci/run           # installs what it uses, then the tests: make test

`make test` runs the Python measurements' tests (pytest), builds the input stage's layout (`make
layout`) and the model (`make model`), then runs `signoff run` whole on each configuration in
signoff/, and fails unless each ends SIGNOFF PASS or SIGNOFF OPEN. Other targets: `make sim
BENCH=name CORNER=tt` (one bench at one corner), `make pytest`, `make logic` (the control's reset
test and bench), `make flow` (the control through the stock OpenROAD flow), `make ctrl-equiv`,
`make nodeset` (the DC benches' start-up hints), `make plots`, `make table` (the table above),
`make datasheet`, `make linearity` (the model's full input-range sweep, outside CI), `make
crossings` (every DC bench without mismatch samples and every transient bench at the crossings of
the ranges, JOBS crossings at a time, outside CI), `make noise-parts` (each block's share of the
noise at 1 kHz at the four corners, outside CI) and `make layout-png` (the layout picture below);
`make help` lists them.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`);
it runs the benches in benches/ at every corner and holds each figure to its row. The benches
need ngspice, OpenVAF (the model), Icarus Verilog (the logic's bench, through ngspice's d_cosim),
Yosys and OpenROAD with the stock OpenROAD flow in FLOW_HOME (the control's flow), and the kit
under PDK_ROOT. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the list of rows not met and parts not built, with the reason for each; CI
prints it in every run.

## Model

model/apamir.va is a Verilog-A model of the whole amplifier, compiled with OpenVAF (`make
model`), with the pins of ip/apamir.spice. The input stage is two tanh pairs into the Miller
node, gm2 (FB - REF) against gm1 (INP - INN + Vos), the output stage an EKV common source against the
pull-up, then the divider, the supply current, shutdown through EN and both test modes. Its
parameters default to their tt fit. The bench model (apamir/model.py) runs the front and the
output stage as blocks at each corner, with the front's extracted netlist, fits the parameters
with numpy and scipy, and runs the model and the transistors in the same closed loop at 15
points. It prints gain_agree_pct (row model_gain, at most 0.5 %) and the model's own gain
gm1 / (gm2 kdiv) (row model_gain_vv, held to the gain row's bounds, which the planted fault
div_bottom_unit_short moves). `make linearity` sweeps the model over the whole input range at
every corner, outside CI, into doc/linearity.rst.

## Control logic

rtl/apamir_ctrl.sv is the source. ip/apamir_ctrl.spice maps it by hand onto the kit's cells, and
the bench flow proves it the same logic as the flow's synthesised netlist with Yosys (apamir/
ctrl_equiv.py). The same bench takes the control through the kit's stock OpenROAD flow
(flow/flow.sh, `make flow`) at the slow and fast Liberty corners with a 5 % derate. Its SDC has
no clock: every input reaches every output within 10 ns, and TM_OFS's direct paths to the
switch controls must arrive before its paths through the two delay cells, which is the break
before make. The bench logic (`make logic`) runs a reset test of the RTL in Icarus, which fails
on any unknown output once EN is low, and a self-checking bench in which the RTL, through
ngspice's d_cosim, drives the model's EN and test pins with a continuous-time set timer beside
it. The bench bbm measures the same break before make on the control's transistors.

## Drawn input stage

The input stage and its load (apamir_front) are drawn by layout/apamir_front.py, a klayout.db
script on the kit's PCells. It reads the devices, their sizes and nets from the schematic (the
lower stacks' apamir_nseg10 blocks flattened to their segments), and a short placement table
groups them into rows:

- the lower stacks M5A and M5B as one row of 100-segment chains on shared diffusion, cut into
  ABBA pieces;
- each input pair as four lines of its sixteen 12.5 um units in ABBA and BAAB order, with the
  bodies on VDD;
- the tails' and the tail copy's strings of two L=8 units interdigitated over two lines, the fold
  sources with the regulator's tail, and the upper pMOS devices with the regulator's pair, in the
  supply well;
- M6A, M6B and the regulator's mirror as chains in one nMOS row.

Every row has dummies at its ends and tap strips above and below. Neighbouring rows on the same
well net (the pairs and the tails, all on VDD) share one n-well and the tap strips between them.
Each net runs on one straight Metal2 track along a row and one Metal3 spine beside the rows,
where the ports are labelled. CQN and CR sit beside the shorter rows or above them, whichever
leaves the block lower. A resize needs only new lines in the placement table. The script measures its own output against
LU.b and the wide-metal spacing rules, and stops with an error when either is broken.

The pairs' units are 12.5 um wide, in the schematic as in the layout, because the kit's pMOS
model reads a threshold up to 0.13 V higher for fingers wider than about 16 um
(doc/failures.md, item 17).

![apamir_front layout](doc/img/apamir_front_layout.png)

signoff/apamir_front.toml signs the block off alone (kind analog): DRC, LVS and extraction, and
the row front_gain on the extracted netlist. signoff/apamir.toml simulates the extracted front
inside the whole amplifier. Figures of `signoff run -j 2 signoff/apamir_front.toml` of
2026-12-25 on the pairs of 12.5 um units with their bodies on VDD (extracted layout, except the
script's own LU.b figure on the drawn layout):

| Figure | Value |
|---|---|
| Area | 44400 um2 (142 x 312.5 um) |
| Devices | 320 drawn: 290 MOS units, 28 shorted dummies, 2 MIM capacitors (281 in the schematic) |
| Wiring capacitance | 2860 fF in all, of which 1240 fF lies between gate nets and their devices' body nets (11100 um2 of gate, dummies included) |
| front_gain, worst (ss_cold, common mode 0) | 84.1 dB (at least 39.5) |
| front_gain, typical (tt) | 88.2 dB |
| LU.b, farthest N+ from a tie (script's own figure, drawn layout) | 18.1 um |

## Layout of the repository

- ip/: the subcircuits, one block a file, each size with its reason beside the device.
- rtl/: the control logic in SystemVerilog.
- model/: the Verilog-A model (apamir.va); `make model` compiles it to build/model/apamir.osdi.
- flow/: the control's run through the stock OpenROAD flow (flow.sh, config.mk, the SDC, the
  report and equivalence scripts); its work goes to build/flow/.
- benches/: plain ngspice decks, one a bench; apamir_sources.inc holds the sources that every bench
  shares; apamir_nodeset.inc, apamir_nodeset_amp.inc and apamir_nodeset_bias.inc hold the
  start-up hints of the benches on apamir, on apamir_amp and on the bias block alone, generated
  by `make nodeset` from settle.sp (the shutdown and running states at every corner and
  crossing; doc/failures.md, items 18 and 35).
- apamir/: measurements that a deck cannot make (phase margin, loop gain from the Tian probe,
  settling after enable, the worst gain point, the closed-loop bandwidth), the plot and table writers, the crossings
  table's writer; tests in tests/.
- layout/: the layout script of apamir_front and its own rule measurements (rules.py); the GDS
  goes to build/layout/.
- signoff/: the locked limits, the configurations, the pending list.
- tests/faults/: planted faults, each a patch that a [[fault]] applies to a copy.
- crossings/: the configuration of the crossings, outside signoff/ so that CI does not run it.
- nodeset/: the configuration that adds the settle bench to the crossings' for `make nodeset`,
  outside signoff/ too.
- noise/: the configuration that adds the noise_parts bench for `make noise-parts`, outside signoff/ too.
- doc/: the datasheet (datasheet.md), the review table (design_review.rst), the model's linearity
  sweep (linearity.rst, written by `make linearity`), the crossings table (crossings.rst, written by
  `make crossings`), the design failures with their causes and fixes (failures.md), the plots
  and the layout picture (img/).
