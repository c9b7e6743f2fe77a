# Apamir datasheet

Apamir is a micropower current-sense amplifier with a fixed gain of 20 V/V for the charger and
fuel-gauge path of a power-management chip on IHP SG13G2. It amplifies the drop across a
low-side shunt, VSENSE = INP - INN from -5 to +35 mV at an input common mode of 0 to 0.3 V, and
drives OUT = REF + 20 VSENSE, 0.1 to 0.9 V about a 0.2 V reference, into 20 pF. It runs from 1.08
to 1.32 V over -20 to 85 C and draws about 6.5 uA.

The input stage is a differential-difference amplifier of two matched pMOS pairs in weak
inversion. Pair 1 sees the shunt and pair 2 compares the feedback tap FB with REF, so the loop
holds FB - REF = INP - INN and the rhigh divider (19 units over 1) sets the gain. The stage's
tails, its fold sources and its nMOS load are quasi-floating-gate self-cascode (QFG-SC) mirrors.
The upper device of each takes its gate through a MIM capacitor and a set device, which lowers
its effective threshold so that both devices saturate. We get near-cascode output resistance at
self-cascode headroom, which is what lets the input pairs work at an input common mode of 0 V
from a 1.08 V supply. A Miller-compensated class-A stage drives OUT.

## Block diagram

```
   TM_OFS TM_ITAIL EN                     VDD
      |      |      |                      |
    +--------------------+  QSET, ENB   +---------------------------+
    | control logic      |------------->| bias: QFG-SC diode, levels |<-- IREF (1 uA sink)
    | (sg13g2 cells)     |<-- TDONE ----| VQN VQP, set timer          |
    +--------------------+              +---------------------------+
       | switch controls                    PB, QP, QN
       v                                     |
 INP --[tg n]--+                   +-------------------------+
 INN --[tg t]--+-- G1P ----------->| input stage (drawn):    |
 INN --[tg d]----- G1N ----------->| two pMOS pairs, QFG-SC  |--[tg i]--> ITEST
 REF ----------------------------->| tails and folded load   |
 FB  ----------------------------->|                         |
  ^                                +-------------------------+
  |                                             | B
  +--[rhigh divider 19:1]<--------- OUT <--[class-A stage, Cc, Rz]
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| INP, INN | input | shunt sense, INN on the ground side; INN 0 to 0.3 V, INP - INN -5 to +35 mV |
| REF | input | 0.2 V reference; it sinks or sources the divider's current, at most 0.35 uA |
| OUT | output | REF + 20 (INP - INN), 0.1 to 0.9 V, 20 pF load |
| IREF | input | 1 uA drawn out of the pin by the chip's reference sink while EN is high |
| EN | input | high: on; low: shutdown, with OUT held at REF through the divider |
| TM_OFS | input | test mode: pair 1 sees INN on both gates, so OUT = REF + 20 Vos |
| TM_ITAIL | input | test mode: a 1:1 copy of the input stage's tail current leaves ITEST |
| ITEST | output | the tail copy, into a tester pin held at 0.4 to 0.8 V (characterised at 0.6 V) |

## Modes

| EN | TM_OFS | TM_ITAIL | state |
|---|---|---|---|
| 0 | x | x | shutdown: bias off, OUT at REF through the divider; VDD draws only leakage, the "Supply current in shutdown" below |
| 1 | 0 | 0 | normal: OUT = REF + 20 VSENSE |
| 1 | 1 | x | offset reading: INP is disconnected and draws leakage only, OUT = REF + 20 Vos |
| 1 | x | 1 | tail copy: 1 uA more from VDD leaves ITEST |

Test-mode pins are static and need no new set window. The logic switches INP off before it
connects INN to pair 1's gate, and back, so the shunt is never shorted through the switches.

After EN rises, every quasi-floating gate is tied to its level for the set window (40 to 90 us,
from an on-chip timer), then released and held by a biased set device. The output is within 1 %
of its final value 200 us after EN rises, at every corner. An EN-low pulse of any width that
reaches the logic starts a full window, and power-up with EN already high needs no help.

## Requirements on the chip

| item | requirement |
|---|---|
| supply | 1.08 to 1.32 V; below 1.08 V the chip's undervoltage lockout must hold EN low |
| IREF | a 1 uA sink that is on while EN is high and off while EN is low, with edges of about 1 us |
| REF | 0.2 V from at most 1 kohm; it carries up to 0.35 uA of divider current either way |
| shunt | low side, a few ohms from each of INP and INN to the shunt's ends; the sense lines are Kelvin connected |
| EN, TM_OFS, TM_ITAIL | CMOS levels of the 1.2 V domain, driven through 1 kohm; the benches use 100 ns edges, and 1 ns for EN-low pulses of up to 50 ns |
| OUT | at most 20 pF; the phase margin is given at 20 pF |

## Electrical characteristics

Every figure comes from one whole run, the clean-clone `.ci/run` of 2026-12-26 at commit 5e00fa1.
Unless the source column says otherwise, the input stage and its load ran as their extracted
layout (drawn in a klayout.db script and extracted with its wiring capacitance), every other block
as its schematic with estimated wire loads.

<!-- characteristics: begin -->
From the whole run `signoff run signoff/apamir.toml` of 2026-12-26 at the corners tt, ss_cold, ff_hot and sf_hot (min and max over them, typ the median at tt). Written by `python3 -m apamir.datasheet` (make datasheet).

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| Closed-loop gain | VSENSE -5 to +35 mV, common mode 0, 0.15 and 0.3 V | 19.96 | 20 | 20.04 | V/V | at least 19.7, at most 20.3 | extracted apamir_front |
| Closed-loop gain, mean -/+ 3 sigma | 30 mismatch samples, common mode 0 and 0.3 V, tt, ff_hot and sf_hot | 19.66 | - | 20.29 | V/V | at least 19.7, at most 20.3 | extracted apamir_front |
| Output error in a transient | VSENSE -5, 0, 20, 35 mV, share of the 0.8 V span | 0.09007 | 0.1658 | 0.6819 | % of span | at most 2 | extracted apamir_front |
| Input offset, mean -/+ 3 sigma | 30 mismatch samples, common mode 0 and 0.3 V | -2.805 | - | 2.545 | mV | at least -6, at most 6 | extracted apamir_front |
| Open-loop DC gain | VSENSE 20 mV | 98.37 | 120.5 | 120.5 | dB | at least 70 | extracted apamir_front |
| Phase margin | gain of 20, 20 pF load, VSENSE -5, 0 and 35 mV | 69.48 | 75.14 | 84.25 | deg | at least 50 | extracted apamir_front |
| Closed-loop bandwidth (-3 dB) | VSENSE 20 mV, common mode 0.1 V, 20 pF load | 57.1 | 65.48 | 69.94 | kHz | no limit | extracted apamir_front |
| Supply rejection at DC, input-referred | VSENSE 20 mV, ripple on VDD | 84.54 | 86.25 | 87.31 | dB | no limit | extracted apamir_front |
| Supply rejection at 1 kHz, input-referred | VSENSE 20 mV, ripple on VDD | 52.14 | 55.11 | 58.88 | dB | no limit | extracted apamir_front |
| Output swing to VSS (OUT - VSS) | input overdriven to VSENSE -80 mV, 20 pF load | 4.545 | 4.545 | 6.203 | mV | no limit | extracted apamir_front |
| Output swing to VDD (VDD - OUT) | input overdriven to VSENSE +100 mV, 20 pF load | 5.414 | 9.76 | 19.82 | mV | no limit | extracted apamir_front |
| INP input current, positive into the pin | normal mode, VSENSE 0 and 35 mV, common mode 0 and 0.3 V | -0.8299 | -0.1225 | -0.02451 | nA | no limit | extracted apamir_front |
| INN input current, positive into the pin | normal mode, VSENSE 0 and 35 mV, common mode 0 and 0.3 V | -1.252 | -0.1792 | -0.04826 | nA | no limit | extracted apamir_front |
| Error 200 us after EN rises | VSENSE 20 mV, share of the final OUT - REF | 1.332e-06 | 3.31e-05 | 3.31e-05 | % | at most 1 | extracted apamir_front |
| Set window after EN rises | - | 52.94 | 61.06 | 69.28 | us | at least 40, at most 90 | extracted apamir_front |
| Lowest OUT during enable | EN's rise to 200 us after it, VSENSE 20 mV | -0.001241 | -0.00124 | 0.1459 | V | no limit | extracted apamir_front |
| Highest OUT during enable | EN's rise to 200 us after it, VSENSE 20 mV | 0.7221 | 0.7817 | 0.8235 | V | no limit | extracted apamir_front |
| TM_OFS reading against the zero-input output | VSENSE -5 and +35 mV applied | 0 | 0 | 0.004 | mV | at most 1 | extracted apamir_front |
| Supply current | tt, 1.2 V, 27 C, VSENSE 35 mV | 6.546 | 6.546 | 6.546 | uA | at most 12 | extracted apamir_front |
| Supply current in shutdown | EN low | 0.01131 | 0.01666 | 0.1499 | uA | at most 0.1 | extracted apamir_front |
| REF pin current | VSENSE 35 mV | 0.1543 | 0.2145 | 0.3308 | uA | at most 0.35 | extracted apamir_front |
| ITEST against tail 1's current | TM_ITAIL high, ITEST at 0.6 V | 0.9999 | 0.9999 | 1 | A/A | no limit | extracted apamir_front |
| Input noise density at 1 kHz | VSENSE 20 mV | 139.3 | 152.1 | 174.2 | nV/rtHz | at most 150 | extracted apamir_front |
| DC common-mode rejection | common mode 0 to 0.3 V | 81.66 | 89.93 | 94.68 | dB | at least 80 | extracted apamir_front |
| Model's closed-loop gain against the transistors' | same loop, sources and points | 0.05288 | 0.06187 | 0.228 | % | at most 0.5 | model against the transistors, extracted apamir_front |
| QFG-SC source's output resistance over a plain self-cascode's | the fold source's devices, VSD 0.3 V | 6.414 | 12.97 | 15.25 | x | at least 5 | schematic (bias block and the fold source's devices) |
| QFG-SC source's compliance | the fold source's devices, 99 % of its current at VSD 0.6 V | 131 | 146.2 | 165.9 | mV | at most 200 | schematic (bias block and the fold source's devices) |
<!-- characteristics: end -->

## Curves

The gain error against the input, from the model with its parameters fitted to block runs at
each corner (`make linearity`, doc/linearity.rst):

![gain error](img/gain_error.png)

The closed-loop response and a full-scale input step with 20 pF, from the same fitted models:

![closed-loop bandwidth](img/model_bandwidth.png)

![step response](img/model_step.png)

Enable at VSENSE 20 mV and the quasi-floating gates against their levels through the set window
(bench enable, tt):

![enable](img/enable.png)

Between EN's rise and settling OUT leaves its final value: it falls toward VSS while the bias
and the set window start, then overshoots before it settles. A comparator on OUT must be
blanked for the first 200 us after EN rises, or it may read a false overcurrent.

<!-- enable: begin -->
Lowest and highest OUT from EN's rise to 200 us after it, VSENSE 20 mV (bench enable, rows enable_out_min and enable_out_max of the whole run of 2026-12-26); OUT settles at about 0.6 V. Written by `python3 -m apamir.datasheet` (make datasheet).

| corner | lowest OUT | highest OUT |
|---|---|---|
| tt | -0.00124 V | 0.7817 V |
| ss_cold | 0.0003937 V | 0.8235 V |
| ff_hot | 0.01813 V | 0.7221 V |
| sf_hot | 0.1458 V | 0.7243 V |
<!-- enable: end -->

![quasi-floating gates](img/qfg.png)

Loop gain and phase of the gain-of-20 loop at VSENSE 0 with 20 pF (bench stability, tt):

![loop gain](img/loop.png)

Offset over the fixed-seed mismatch runs at every corner and at common mode 0 and 0.3 V (bench
offset):

![offset](img/offset.png)

Input-referred noise density at VSENSE 20 mV (bench noise, every corner):

![noise](img/noise.png)

The technique. A source of the devices of the input stage's fold source, as a QFG-SC (upper gate
on QP) and as a plain self-cascode (upper gate on PB), with PB and QP from the bias block (bench
mirror, tt, schematic). The QFG-SC gives its full current from about 0.15 V and an output
resistance an order of magnitude higher:

![QFG-SC against self-cascode](img/mirror.png)

The drawn input stage, two pMOS pairs in common-centroid quads in their own wells, the QFG-SC
tails and the folded load:

![layout](img/apamir_front_layout.png)

## Behavioural model

model/apamir.va (module apamir_va) has the pins of the transistor-level top level in the same
order. Its parameters default to the fit at tt; the model bench writes the fitted card of each
corner in its run folder (apamir_fit.inc). In ngspice:

```
.control
pre_osdi apamir.osdi
.endc
Namp vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir_va
.model apamir_va apamir_va
```

The model carries the gain with the pairs' tanh compression, the offset and its change with
common mode, the Miller pole, the output swing, the supply current, shutdown and both test
modes. It has no noise and no mismatch, and its enable is immediate: the set window and the
quasi-floating gates are not modelled, so enable timing must be taken from the curves above.

## Not met

The rows below stand in the project's pending list, word for word, followed by the stretch rows
that the run missed. A row of the specification that is not met is printed in every sign-off run
with its best figure.

<!-- pending: begin -->
- `apamir:spec:gain_mismatch`: 19.660 V/V at tt, common mode 0 (limit 19.7 to 20.3; mean - 3 sigma of gain_worst, each run's point farthest from 20 V/V, 30 samples), 3 of 12 corner and common-mode values outside (tt at 0 and 0.3 V, 19.662; sf_hot at 0.3 V, 19.697), all 180 runs measured (clean-clone whole run of 2026-12-26 at 5e00fa1 on the extracted front). Cause: the load's offset current along the weak-inversion pairs' tanh, most of it the lower stacks' (doc/failures.md, item 22). Three attempts: stacks of 377 um2 as drawn; of 746 um2, tt 19.738 and 20.299 (schematic); of 1508 um2, drawn as two parallel chains of W=29 a side, met on the extracted front (19.795 to 20.191 V/V). The third is not the design: its 881 extracted devices cost 2.4 times as much a transient step, and with the 10 ns steps that the control's edges need (item 23) and the front's start-up snap 34 us after EN, the transient benches alone come to about 200 minutes of CPU, the whole run's budget. A fourth attempt would be a stack of fewer, longer segments of the same area and W/L, or a start-up boost for node A
- `apamir:spec:shutdown_current`: 0.150 uA at ff_hot (limit 0.1 uA; VDD current averaged over 80 to 100 us with EN low and the IREF sink off, extracted front, clean-clone whole run of 2026-12-26 at 5e00fa1; met at tt 0.017, ss_cold 0.011 and sf_hot 0.045 uA; at the crossings 0.120 uA at ff_hot_low and 0.150 uA at ff_hot_slow_rc, doc/crossings.rst). Cause: leakage, at ff_hot the control's kit cells 74 nA (the break-before-make path's two delay cells 28 nA), the timer 37 nA (the empty sensor's pull-down 30 nA), the bias block 15 nA (13 nA of it the IREF pin held at VDD into the sink's 100 Mohm) (doc/failures.md, item 34). Three attempts: GP held at VDD, 190.9 nA; single-drive cells and W 0.3 um set switches, 150.1 nA; with the empty sensor's pull-down stacked, 130.5 nA, left out as it moves the sensor's trip point toward the Schmitt trigger's lower threshold at ss_cold. Not built: a footer on EN under the sensor's pull-down and a switched supply for the test-mode cells
- `noise` (stretch row, gates nothing): missed, 174.17 nV/rtHz at sf_hot (at most 150)
<!-- pending: end -->
