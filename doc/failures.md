# Apamir design failures

Each failure met while building the first cut, with its cause and its fix. Figures are from the
schematic (every block on transistors, estimated wire loads), from the run named beside them:
`signoff sim signoff/apamir.toml BENCH --corner C` while designing, or the whole
`signoff run signoff/apamir.toml`.

## 1. VQN ran to VDD for 3 us at enable

- Seen: bench enable at tt, before the fix. VQN, the nMOS level, rose to VDD for about 3 us
  after EN; the set switches passed it to QN, and the load's mirror was cut off until it fell back.
- Cause: the VQN branch is fed from PB/QP, which start at VDD in shutdown; until the bias settles,
  the replica that sets VQN has no current to pull it down, and nothing bounds it.
- Fix: a diode-connected clamp nMOS on VQN, gate and drain on VQN (XCLA in apamir_qset). It
  conducts only above about one VGS, far above the level, and carries nothing once VQN settles.

## 2. The IREF pin and QP overshot at enable

- Seen: bench enable; the IREF pin peaked above the highest supply at ff_hot (row iref_pin_high,
  review finding R14).
- Cause: the set switches drove QP straight from the level generator; QP rose faster than PB and
  pulled the bias diode's gate past its level while the 1 uA sink was still ramping.
- Fix: the switches now drive QPS, and XRQP, a rhigh of about 1 Mohm, links QPS to QP: the QP
  node rises with a time constant of microseconds, behind PB. IREF peaks at 1.21 V at tt and
  1.354 V at ff_hot (limit 1.37 V), from the whole run (row iref_pin_high).

## 3. Transients stopped with "Timestep too small"

- Seen: function and enable at hot corners, and enpulse at ss_cold with a 25 ns EN-low pulse:
  ngspice gave up with "Timestep too small", naming node inp (the first node in its list,
  not the cause).
- Cause: the kit's PSP103 gate-tunnelling current. In a copy of the models outside the project,
  with the gate current switched off (swigate = 0), every run converged; the kit itself is not
  changed here. The gate current makes the quasi-floating nodes stiff during fast edges.
- Fix: a step ceiling on every transient (20 ns; 10 ns in the enpulse deck, whose EN-low pulses
  are as short as 5 ns). With 20 ns, the 25 ns pulse at ss_cold still failed at 32.2 us; with
  10 ns it ran (settling error 0.0034 %, window 58.5 us), and so did Gear integration with 20 ns.

## 4. The set level was read at the wrong instant

- Seen: rows qfg_set and qfg_set_p read a few mV where the waveform showed the node on its level.
- Cause: the decks read QN and QP at the instant QSET fell, when the switches' charge injection
  had just landed on the node.
- Fix: the decks read 1 us before the end of the set window (benches enable and powerup).

## 5. DC solutions in half-on states

- Seen: the gain bench's .dc sweep, and single .op runs under mismatch, gave states with the
  control latch half on (ON 0.63 V, TEMPTY 0.56 V, timer cap 0.16 V at sf_hot), the bias held
  off by the shutdown pull-up, and OUT at REF: gain 0, VDD current 54 uA.
- Cause: the control latch, the timer's Schmitt trigger and the shutdown pull-ups form a loop with
  more than one DC solution. The transient start-up never passes through the half-on one, but
  gmin and source stepping can land on it.
- Fix: one .op a point, each started from .nodeset hints of the running state (the levels, the
  control nodes, the latch's inner nodes), with the pMOS levels taken from VDD. Under mismatch a
  few samples still fail to converge or land in such a state: see signoff/pending, row
  gain_mismatch.

## 6. The load's stacks sat at their saturation edge

- Seen: bench headroom at tt, margin -0.16 mV: the load's M5 stacks sat at their saturation
  edge and the lower pMOS units on PB a few mV above it.
- Cause: the VQN level generator's replica (MR6) was as wide as the mirror's upper device, so
  XA and XB sat one VDsat above VSS with no margin; the pMOS level VQP's margin, UT ln(1 + m N),
  was about 3 UT with MP2 at m = 8.
- Fix: MR6 W 2 -> 1 um (XA, XB about 25 mV higher) and MP2 m 8 -> 24 (VQP margin about 5 UT).
  The margin is +29.1 mV at tt (bench headroom). It is still missed at ff_hot and ss_cold (see
  item 8).

## 7. The REF current at full scale missed 0.35 uA at ff_hot

- Seen: whole run, row ref_current: 0.353 uA at ff_hot (limit 0.35 uA).
- Cause: the divider's comment had the REF current at 0.23 uA; in fact 0.7 V over the 2.0 Mohm
  that the L = 330 um string keeps at bcs and 85 C is 0.35 uA.
- Fix: rhigh units L 330 -> 350 um (3.2 Mohm typical, about 2.1 Mohm at bcs and 85 C).

## 8. Open: the hot and cold corners of the input stage

- Seen: whole run. At ff_hot, common mode 0, pair 1 runs in triode (VDS 0.159 V against VDsat
  0.193 V, headroom -33.9 mV), and the gain falls to 18.15 V/V; function misses at ff_hot
  (2.087 % of span) from a systematic offset of about 15 mV at OUT. At ss_cold, INP 0.335 V,
  tail 1's upper device is 7.3 mV into triode (review finding R2).
- Cause: the pair's source follows its VSG, which falls when hot and fast and rises when cold
  and slow, while the midpoints XA, XB and the tail's self-cascode need a fixed share of the
  supply.
- Attempts (not landed), each run one bench at one corner (`signoff sim`), then the first in the
  whole run:
  1. Pairs W 5 -> 7 um; fold sources 0.5 -> 0.25 uA; the load's lower stacks M5 from 16
     segments W=5 L=1.5 to 100 segments W=16 L=0.2, with the VQN level's replicas in apamir_qset
     following them. Headroom 12.6 mV (ff_hot) to 20.0 mV; gain at ff_hot, common mode 0, 19.54
     V/V, still a miss: headroom >= 0 is not enough, pair 1 only 13 mV above VDsat has about
     2.3 % less gm than pair 2, and the gain follows gm1/gm2.
  2. M5 as 120 segments W=32 L=0.15 (VDsat at ff_hot 0.166 V against 0.179 V; XA 0.192 -> 0.171
     V). Headroom 4.6 mV (ff_hot) to 13.1 mV (ss_cold), met at every corner; gain at ff_hot 19.700
     V/V, on the limit; function at ff_hot 1.62 %; offset 4.67 mV at tt; aol, phase margin,
     enable, hold and supply (5.84 uA) met at tt. In the whole run ss_cold fell apart: the
     function, powerup and enpulse transients stopped with "Timestep too small", .op runs of the
     gain, stability and itail benches found no solution, offset_testmode read 790 mV, and the
     run took 32 minutes against 10.
  3. M5 as 80 segments W=20 L=0.2, to cut the stack's nodes by a third: ss_cold failed as before,
     headroom at ff_hot fell to 2.4 mV and function at ff_hot rose to 2.19 %.
- What the attempts showed of the ss_cold failures: the node count is not the cause. Every .op
  away from tt, the landed design's included, fails Newton from the start-up hints (taken at tt)
  and is rescued by source stepping, which lands in the running state or not depending on the
  netlist; each of attempt 3's changes alone passes, all three together fail. With the control
  latch replaced by its running-state levels, in a copy of the gain deck kept outside the
  project, every .op converged directly at every corner. The transient stops fall at the timer's
  Schmitt trigger and latch flips; with reltol = 1e-4 they ran (function at ss_cold 0.035 %), but
  not with Gear or a 10 ns step ceiling. The next step is in apamir_ctrl and apamir_timer or the
  benches' tolerances, before the input stage's sizes are taken up again. The ff_hot gain of
  attempt 2 has no margin; the output stage's loop gain at OUT 0.1 V (64 dB) is the other term.
- Fix: not yet (three attempts recorded); these rows are listed in signoff/pending with their
  figures.

## 9. A planted fault slipped through the testmode bench

- Seen: whole run, fault tg_t_control_swapped (tg t's control and complement swapped): the row
  offset_testmode still passed at tt, ff_hot and sf_hot, and at ss_cold the faulted .op found no
  solution, so no item went from pass to fail.
- Cause: with the fault, pair 1's gate G1P has both of its switches off in offset mode and
  floats. The bench's offset-mode readings were .op runs, which give a floating node whatever its
  gate leakage sets (near INN), or no solution at all.
- Fix: the offset-mode readings are now taken from transients entered from normal mode, as a
  tester does (bench testmode): a floating gate keeps the charge it held, and OUT shows it. The
  fault now reads 272 to 990 mV off at every corner and is caught; the design reads at most
  0.023 mV (whole run).

## 10. The front bench's second operating point at ss_cold

- Seen: `signoff run signoff/apamir_front.toml`, bench front at ss_cold, common mode 0: the row
  front_gain read -112 dB. The first .op (B held at 0.3 V) converged; after B was moved to V(A)
  with `alter`, every .ac's operating point failed gmin and source stepping and was taken from
  ngspice's transient fallback, which left the pair-1 reading at 0.09 nA/V.
- Cause: the bias block in its hold state has a stiff DC solution at ss_cold (quasi-floating
  nodes set by leakage), and the new start from the altered source did not reach it.
- Fix: B follows A through a unity voltage-controlled source in series with the 0 V sense source,
  so the operating point is solved once at the balanced level. The reading at ss_cold is 61.2 dB
  (extracted front), and A's small-signal swing changes the read currents by under 0.1 %.

## 11. The gain bench's ss_cold operating points on the extracted front

- Seen: `signoff sim signoff/apamir.toml gain --corner ss_cold --samples 0` with the front's
  layout key set: at common mode 0 the five points ran (worst 19.952 V/V), at 0.15 and 0.3 V
  and at the default 0.1 V the .op found no solution ("Transient op failed, timestep too
  small"). The same bench with `--schematic` ran at every common mode (worst 19.952 V/V at 0,
  19.983 at 0.15, 19.994 at 0.3). Putting the front's inner nodes back into the start-up hints
  under their extracted names (xdda_s2 and so on) changed nothing.
- Cause: not established. On the schematic too, every .op at ss_cold fails gmin stepping and
  is rescued by source stepping (item 8); the extracted front differs in DC only by the pairs'
  split units (2.5 um each), the drawn junction areas and the shorted dummies, and that is enough
  for source stepping to fail.
- Fix: not yet. The convergence weakness named in item 8 (control latch, timer, the benches'
  tolerances) is where it is taken up; the tt points and the headroom bench at tt and ff_hot run
  on the extracted front.

## 12. A regulator that latched the gain node off

- Seen: the first regulated cascode at B, single bench runs on the schematic (headroom deck at
  tt and ff_hot): XB sat at 0.06-0.08 V, G6B near VSS, B at the supply and OUT at 5 mV.
- Cause: the regulator's nMOS mirror had its sources on XA and XB, to match the pair's drain
  levels. A fall of XB raised the output device's VGS, which pulled G6B down, turned M6B off and
  let XB fall further: positive feedback through the mirror's source.
- Fix: the mirror's sources go to VSS, and its diode is sized instead (item 13).

## 13. The regulator's own offset moved the midpoints apart

- Seen: with a plain five-transistor regulator, XB sat 5 to 20 mV away from XA over the corners,
  and OUT 4 to 10 mV off REF at zero input (headroom deck, schematic).
- Cause: the pair's drains and the mirror's two halves saw VDS differing by 0.2 V (the diode at
  one nMOS VGS, G6B one M6 VGS above XB); with a gm/gds of about 20 that is several mV at the
  regulator's input. A W=10 L=4 pair also ran into triode at sf_hot.
- Fix: the mirror's diode and output are two W=0.3 L=10 segments each, whose VGS at 0.125 uA
  tracks G6B within about 30 mV over the corners, and the pair is W=2 L=10 with its body on VDD
  for drain room. XB - XA is now under 0.4 mV at tt, ff_hot, sf_hot, fs_hot and at ss, 85 C,
  1.08 V (headroom deck, schematic).

## 14. Narrow pair units gave pair 1 too little VSG

- Seen: with each pair device as two W=25 L=10 units, pair 1 ran in triode at ff_hot, common
  mode 0 (VSG 0.30 V, VDS 0.04 V; OUT at 8 mV; schematic).
- Cause: the kit's pMOS threshold rises with finger width. At 0.5 uA a W=25 L=10 device has
  |VGS| 0.307 V at ff_hot, a W=100 L=10 one 0.367 V (single-device decks), and splitting a
  device into units halves each unit's current as well.
- Fix, first: W=100 L=10 units, two a device: VSG 0.34 V at ff_hot, with 24 mV of headroom for
  pair 1 and 17 mV for the tails at ss, 85 C, 1.08 V, INP 0.335 V (schematic).
- That fix stood on a model artifact: the wider threshold is the kit model's above 16 um of
  finger, which the drawn 12.5 um units do not have (item 17). The pairs are now W=12.5 units
  with their bodies on VDD, where the body effect gives pair 1 its VSG (item 17).

## 15. The large pairs cost phase margin

- Seen: stability bench, ff_hot, the new input stage: 50.9 deg at VSENSE 0 (limit 50).
- Cause: pair 2's gates (2000 um2 a device) load FB behind the divider's 143 kohm, a pole near
  100 kHz, about twice the loop's crossover.
- Fix: a 0.6 pF cmim across the divider's top leg (XCFF) puts a zero on that pole: 68.1 deg at
  ff_hot, VSENSE 0, and 67.8 deg at 35 mV (stability bench, schematic).

## 16. Transients stopped where the control latch closed

- Seen: function bench at tt with the new input stage: "timestep too small" at 34.07 us, as
  TEMPTY fell; other corners and decks stopped at the EN edge or at TDONE. ngspice named node
  inp each time, which a 2 pF or 100 pF capacitor on INP did not change.
- Cause: the kit's D latch (sg13g2_dlhrq_1) had D tied high, so its input stage's inner node
  (between the nMOS on Db and the one on the gate) sits between two off devices with only
  junction charge once the gate closes. 1 fF on that node alone, in a copy of the run's cell
  netlist, let the run through.
- Fix: the enable latch is two cross-coupled nand2 with a nand2 for set (rtl/apamir_ctrl.sv and
  ip/apamir_ctrl.spice), the same behaviour with no such node. function at tt then ran with the
  default tolerances (0.243 % of span, schematic).

## 17. The pairs' W=100 units simulate with a threshold 0.13 V too high

- Seen: `signoff run -j 2 signoff/apamir_front.toml`, bench front at ff_hot, common mode 0, on
  the extracted front: gm_ratio 0.897 and rout 295 Mohm, where the schematic reads 0.998 and
  2188 Mohm (`signoff sim signoff/apamir_front.toml front --corner ff_hot --schematic`). Pair 1's
  tail node S1 sits at 0.224 V against 0.336 V, so pair 1 has 36 mV across it and runs in
  triode. In the whole amplifier, `signoff sim signoff/apamir.toml gain --corner ff_hot --samples
  0 --at vcm=0` reads 17.85 to 18.69 V/V on the extracted front and 19.96 to 20.01 V/V with
  `--schematic`. At tt the two agree within 0.05 V/V at every common mode.
- Cause: the kit's sg13_lv_pmos model loses current density above about 16 um of width. At L =
  10 um, VSG 0.3 V and VDS 0.1 V, one-device decks (kit models, outside the project) give 2.7
  nA/um from W = 2 to 16 um, 2.0 nA/um at 25 um and 0.04 nA/um at 100 um at tt, 27 C, with the
  threshold 0.343, 0.354 and 0.489 V; at ff, 85 C it is 0.263 V up to 16 um and 0.409 V at 100
  um. The schematic's W=100 units are simulated with that high threshold. The layout draws each
  as eight units of 12.5 um, which read the threshold of any narrower device, and LVS merges the
  parallel units back to the schematic's widths.
- Fix: the schematic's pairs are written in the 12.5 um units that the layout draws, eight
  W=12.5 L=10 instances a device (W=100 in all, where the two W=100 units made 200), with their
  bodies moved from S1 and S2 to VDD (ip/apamir_dda.spice). The body effect restores pair 1's
  VSG at common mode 0. The layout script reads the new bodies from the schematic, so the pairs'
  wells now sit on VDD and are shared with the tails' well. `signoff run -j 2
  signoff/apamir_front.toml` of 2026-12-25 ended SIGNOFF PASS. Its bench front at ff_hot, common
  mode 0, on the extracted front reads gm_ratio 0.999 and rout 2383 Mohm, and `signoff sim
  signoff/apamir_front.toml front --corner ff_hot --schematic` reads 0.999 and 2257 Mohm.
  front_gain there is 88.8 dB extracted and 88.3 dB on the schematic. front_gain is at least
  84.1 dB over the four corners (ss_cold, extracted). In the whole amplifier on this front
  (clean-clone whole run of 2026-12-25) gain is 19.978 to 20.037 V/V and headroom 17.4 mV at
  worst, ff_hot.

## 18. DC benches reached the running state only by stepping

- Seen: with the W=12.5 pairs on VDD, the gain bench at tt, common mode 0, found no operating
  point at all (dynamic and true gmin stepping failed, then source stepping, then ngspice's
  transient "timestep too small"), and 30 mismatch samples ran each .op through source stepping
  (`signoff sim signoff/apamir.toml gain --corner tt --schematic`). Hints from a tt operating
  point of the previous input stage were 0.05 to 0.1 V off.
- Cause: the kit's PSP103 models (OSDI) have no voltage limiting, so Newton diverges from a start
  more than a few tens of mV from the solution, and the control latch and the timer have more
  than one DC solution. Hints on the logic nodes alone (at their rails) leave the front's
  high-impedance nodes to gmin or source stepping: with every other node hinted, the .op at
  ss_cold and ff_hot still went through source stepping (single decks, schematic). At ss_cold
  the load stacks' segment nodes matter too: leaving them out sent the .op to gmin stepping.
  On the extracted front at ff_hot the schematic's levels sent every .op to true gmin stepping
  (the drawn junctions leak at 85 C).
- Fix: hints at each corner's own running state. The settle bench (benches/settle.sp) runs the
  enable sequence by transient at the four corners and at common mode 0 and 0.3 V, on the
  extracted front and on the schematic, and `make nodeset` (apamir.nodeset) writes a hint for
  every node, a + b * vcm for each process, picked by the kit's process parameter. The front's
  nodes, which have other names in its extracted netlist, are plain numbers in .if blocks by
  process and 0.05 V of common mode, because ngspice stops on a .nodeset expression on a node
  that is not in the circuit. The gain bench then solves every .op directly, with no stepping,
  at the four corners and three common modes on the extracted front (`signoff sim
  signoff/apamir.toml gain --corner tt,ss_cold,ff_hot,sf_hot --samples 0`). A corner beyond
  the four (the crossings) takes its process's hints at another temperature and may still need
  stepping.
- Still open (signoff/pending, dc_solve): in the whole run of 2026-12-25, 38 of 240 offset runs
  and 13 of 180 gain runs under mismatch, at tt and ss_cold, went through gmin or source
  stepping, and five of them on to ngspice's transient fallback. One of these (offset, ss_cold,
  common mode 0.3 V, sample 13) landed in the set window's state with the bias off: QSET and
  TEMPTY high, the timer capacitor at 0.06 V, IREF at -0.26 V, OUT at 1.0 V, read as 39.8 mV of
  offset. Its own exact solution as hints solves directly, the nominal hints do not, and no
  single block's hints set right was enough (single decks). The offset bench now checks the
  running state as the gain bench does and prints no value from another state.
- Closed for every DC bench and mismatch run by item 21 (the IREF pin's hint), and at the
  crossings by item 35.

## 19. The headroom and tail-copy benches lost the tails' devices on the redrawn front

- Seen: `signoff sim signoff/apamir.toml headroom itail --corner tt`: "apamir.extracted:
  Xdda.XT1A1: 0 um of W matched by its nets".
- Cause: the four strings of each tail are alike, so the extraction's match could not tell
  their midpoints apart and left them Magic's names (net_...), and the devices on them matched
  no schematic net. The headroom deck also read nodes below the front by their schematic names
  (xdda.xt1), which the flat extracted netlist spells xdda_xt1.
- Fix: apamir.extracted names each such net after the schematic net that its devices single out
  (a string's upper unit, on its own tail node, before the lower units that all strings share),
  and rewrites the deck's node names for a flat front (tests in test_extracted.py). headroom
  and itail then ran at the four corners on the extracted front.

## 20. The gain bench printed gains from a stale operating point

- Seen: comparing the old and the new gain deck at tt, common mode 0.3 V, schematic, with the
  hints of the previous input stage: the old deck printed 18.21426 V/V three times over, from
  points whose .op had failed.
- Cause: each .op makes a new plot, and after a failed one the deck read v(out) from the
  previous point's plot, so the failed point took the last good OUT.
- Fix: the six points are one loop that keeps OUT and the state in vectors of the first plot and
  starts each .op from it; a point whose .op fails or lands outside the running state marks the
  run bad and no gain is printed (benches/gain.sp).

## 21. The hints left out the IREF pin, so mismatch samples stepped

- Seen: the whole run of 2026-12-25 (item 18): 51 of 420 mismatch runs at tt and ss_cold went
  through gmin or source stepping, five on to ngspice's transient fallback. The itail bench (TM_ITAIL
  high) stepped at every corner; once IREF was hinted it went on to the transient fallback at tt
  and read a tail copy of 0.959 A/A from a state that was not the test mode's.
- Cause: the hints covered every node below xdut and the OUT pin, but not the IREF pin, which is
  the bias diode's drain and the gate of every tail, fold source and pull-up. It started from 0 V,
  every PB leg full on, far from the rest of the hinted state. Found on one gain run (tt, common
  mode 0, sample 1) by hinting its own solution and putting back the nominal hints a group at a
  time (single decks, not kept): the nominal hints of every node converged directly as long as
  IREF had one, and without IREF alone the run stepped. The itail bench's hints are of the normal
  mode, with ICOPY at VDD and the test switch off.
- Fix: apamir.nodeset hints the IREF pin as it does OUT (the pins whose level the amplifier sets);
  benches/itail.sp puts the test mode's levels on ION, IONB and ICOPY after the hints. gain at tt
  and sf_hot and offset at tt and ss_cold, all samples (gain at ss_cold not run again), and
  itail at the four corners and headroom_ss_hot then solved every .op directly (`signoff sim
  signoff/apamir.toml BENCH --corner C`; no stepping note in any run.log).
- Still stepping: the transients that start in shutdown (function, supply, enable's transient,
  powerup's at VDD 0) solve their first point by dynamic gmin stepping (signoff/pending,
  dc_solve). Closed by item 35.

## 22. The gain's spread under mismatch grew with the input

- Seen: the whole run of 2026-12-25 on the extracted front: gain_mismatch (mean - 3 sigma of
  each run's point farthest from 20 V/V) 19.674 V/V at tt and 19.6999 V/V at sf_hot, common mode
  0.3 V, against 19.7. The spread of the gain grew from 0.04 V/V sigma at -5 mV to 0.10 V/V at
  35 mV.
- Cause: the DDA balances gm1 f(VSENSE + Vos1) against gm2 f(FB - REF + Vos2), with f the
  weak-inversion pairs' tanh of about 2nUT (67 mV). An offset current dI of the load shifts the
  balance by dI/gm, which grows as cosh^2 along the tanh: the gain at VSENSE then errs by about
  (dI/I) VSENSE/2nUT, half a percent for each 1 % of dI/I at 35 mV. A run with the mismatch of
  one group at a time (tt, common mode 0.3 V, 20 fixed seeds, schematic, single decks not kept,
  the kit's mm_ok=0 on every other device) gave at 35 mV, with stacks of 746 um2: lower stacks
  0.068 V/V sigma, tails 0.040, divider 0.027, fold sources 0.025, regulator 0.009, pairs
  0.0005. The tails and the divider set a constant part (0.034 and 0.027 at -5 mV too); the
  stacks, whose offset current is the load's, the part that grows.
- Attempts (mean - 3 sigma and mean + 3 sigma of gain_worst, 30 samples, `signoff sim
  signoff/apamir.toml gain --corner C --schematic` unless named):
  1. stacks of 100 segments W=29 (377 um2 a side), as drawn: 19.674 at tt (extracted front,
     whole run of 2026-12-25);
  2. 140 segments W=41 (746 um2): tt 19.738 and 20.299, met by 0.001 at the top; the stacks'
     share fell by a quarter, and the mean moved up 0.02;
  3. 200 segments W=58 (1508 um2, W/L 2.2 as before): tt 19.763 and 20.236, sf_hot 19.785 and
     20.240, ff_hot 19.799 and 20.203; phase margin 63.9 deg at ff_hot, headroom 20.3 mV at worst.
     Drawn as two parallel stacks of W=29 a side (a W=58 device put N+ 32.6 um from the nearest
     tie, against LU.b's 20 um): `signoff run signoff/apamir_front.toml` ended SIGNOFF PASS (area
     61796 um2, front_gain 84.1 dB worst), and a whole run on that extracted front gave
     gain_mismatch 19.795 to 20.191 V/V at worst with all 180 runs measured, offset |mean| +
     3 sigma at most 1.42 mV, and every DC bench solving directly; the same study gave the stacks
     0.041 V/V sigma at 35 mV. But its transients stopped at the control's edges (item 23):
     function at tt and sf_hot, enable at sf_hot and enpulse at ss_cold gave no value, so it is
     not the design here.
- Found with item 23's transients running (2026-12-26): attempt 3 drawn as two parallel chains
  of 200 W=29 segments a side (`signoff run -j 2 signoff/apamir_front.toml`, SIGNOFF PASS, 61796
  um2, LU.b 18.7 um) puts 881 devices in the extracted front against 320. One transient step then
  costs 2.4 times as much: the first 30 us of the function bench at tt took 29.1 s against 12.1 s
  (one ngspice run each, the same machine load). Its transients also need shorter steps. The
  stacks' gates load node A four times as much, so A rises at about 24 mV/us from its 0.5 uA fold
  source, and 34 us after EN, at tt, XB fell from 0.75 V to 0.06 V at once as the regulated
  cascode took hold. With the bench's largest step of 0.5 us ngspice stopped there, and with
  10 ns it ran on. With steps short enough for that and for the control (item 23), the transient
  benches of the whole run, enpulse at four corners among them, come to about 200 minutes of CPU
  on their own, the whole run's budget. So the stacks stay at 377 um2 and the row stays open
  (signoff/pending) at its three attempts; a stack of fewer, longer segments with the same area and
  W/L, or a start-up boost for A, would be a fourth.

## 23. Transients stopped at the control's edges on node INP

- Seen: with the stacks of item 22's attempt 3, in whole runs on the extracted front: function at
  tt stopped at 68.4 us, the end of the set window, and enpulse at ss_cold for the pulses of
  100 ns, 500 ns and 2 us at 5.045 us, as EN fell: "Timestep too small ... trouble with node
  inp". With 1 pF on each input pin, function and enable at sf_hot stopped at 61.7 us (the set
  window's end there) and enpulse's 2 us pulse at 70.8 us. The same kind of stop is seen on this
  design outside the signed-off runs: enpulse at tt (3 of 6 pulses, at 5.045 us) and function at
  ss_cold with the schematic front (at 75 us).
- Tried, on single decks of the failing enpulse run: method=gear, reltol=1e-4, chgtol=1e-16,
  trtol=1, gmin=1e-15 and itl4=100 all stopped at the same instant; 1 pF on INP and INN let that
  run through but moved the stops to other edges (above). The step collapses where the control
  switches the set devices or the bias, and ngspice names INP, held by 5 ohm; the cause is not
  found yet.
- Narrowed on the present design, on the deck of enpulse at tt with the 100 ns pulse (signoff sim
  enpulse --corner tt, 2026-12-26), cut to 5.3 us. The stop is not INP's. With INP driven by a
  source, ngspice names INN instead, the next node in the netlist that no source sets. The stop
  stays at 5.045 us with reltol 1e-2, vntol 1e-4 and abstol 1e-9, with the sparse solver, with
  bypass off, gmin 1e-11, pivtol 1e-10, 50 ohm from the shunt to INP, 1 pF on INP alone, a
  97 ns EN edge and 1.1 kohm in EN's source. The solutions at 5.04 us with 10 ns and 1 ns steps
  agree within 15 uV on every node. With a largest step of 9 ns or 5 ns the same deck runs
  through, and the whole bench at tt with 5 ns runs all six pulses (at about 1.8 times the CPU
  time).
- So the step from 5.035 us to 5.045 us fails, and every shorter step from the same accepted
  point fails as well, down to 1.25e-20 s. A solver that keeps a device's state from the failed
  Newton attempt (an OSDI model's limiting state, for example) would act so. With `set ngdebug`
  ngspice says why: "non-convergence, node inp is nan", so a device returns NaN and the node
  named is merely the first that no source sets. The rhigh and rppd resistors (the r3_cmc model)
  are not the cause: with every one of them replaced by a plain resistor of its value the deck
  stops at the same instant. That leaves the PSP MOS model; the device has not been named.
- Found (2026-12-26). With `.param SWSOA=1` after the model library, the same deck cut at 8 us
  and a largest step of 10 ns prints 11745 lines of terminal voltages beyond 1.6 V. The first is
  the control latch's nMOS xctrl.xonq.xn0 at Vgs 25.85 V, then xbias.xmpbs at Vgs -13.34 V and
  xctrl.xionb.xn1 at 14.54 V, in the Newton iterate of the step in which EN crosses the latch's
  threshold; a node goes NaN only after that. With 5 ns the same deck passes and prints 418 such
  lines, none beyond 3.3 V. ngspice's OSDI devices take their Newton start from the last iterate
  (ngspice's src/osdi/osdiload.c passes CKTrhsOld, with no predictor), and a step that ngspice
  rejects does not restore the last accepted solution, so every shorter retry starts from the
  runaway iterate: hence the stop down to 1e-20 s. The kit's PSP has no voltage limiting to stop
  the runaway in the first place. The same runaway starts at every fast or weakly held node: the
  latch's three nets at EN's edges and whenever a neighbour kicks them, the Schmitt trigger's
  output SO at the set window's end, and the hold bias nodes HP and HN when the set gate lines
  are switched onto them (SWSOA names each in turn in decks of function, enable, powerup and
  supply that stopped at 16 to 79 us).
- Fix, at those nodes and at the edges, for every transient bench and corner:
  - step guides in benches/apamir_sources.inc: a source with a corner every 2 ns from 4 ns
    before each edge of EN and TM_OFS to 100 ns after it, which every step must land on;
  - MIM capacitors on the latch's nets SETN, ON and ONB (0.1, 0.15 and 0.1 pF), which slow its
    regeneration to about 2 ns, still well inside the shortest EN-low pulse of 5 ns;
  - 0.5 pF on SO, which stretches the Schmitt trigger's flip to a few us (TDONE comes about 3 us
    later), and 0.1 pF each on TDONE, QSET and QSETB;
  - hold switches that never switch: in apamir_qset the pMOS that hold each QFG node after the
    window (XSNH, XSPH) have their gates on HN and HP for good, and the set window's own pMOS
    (XSNP, XSPP) and nMOS (XSNN, XSPN) take QSETB and QSET, so no gate line is switched onto a
    weakly held bias node (the set gate nets SGN and SGP and their switches are gone);
  - a largest step of 10 ns in the benches that run through the set window's end (function,
    enable, enpulse, supply, powerup) and 20 ns in the others.
  Tried and left out: the default largest step (0.1 to 0.5 us), gear integration and a 50 ns
  step, each with the capacitors, stopped in 6 to 10 of the 48 transient runs at the four
  corners (the front's start-up or the window's end); gear with trtol 1, KLU, and 1 pF on the
  input pins alone did not pass function at tt.
- After the fix, the same deck (enpulse at tt, 100 ns pulse, from the transient set of
  2026-12-26, cut at 8 us, largest step 10 ns, `.param SWSOA=1`) runs to its end in 12.6 s of
  CPU and prints 6 lines, the highest 1.68 V (xtimer.xen3 Vds, xctrl.xonset Vgb, xctrl.xonqb
  Vds, xtimer.xrn1 and xrp1 Vgd), against 11745 lines and 25.85 V before.
- Runs behind the fix (`signoff sim signoff/apamir.toml BENCH --corner tt,ss_cold,ff_hot,sf_hot`,
  extracted front, 2026-12-26): function, supply, powerup, testmode, shutdown, bbm, hold and all
  24 enpulse runs reach their ends at the four corners, in about 122 minutes of CPU for the set
  (the machine shared); the crossings of crossings/apamir_crossings.toml run function, supply,
  shutdown and bbm to their ends. Enable at sf_hot stopped at 29.7 us, with its first point
  from source stepping on the running state's hints; item 35's hints of shutdown closed it.
- Shown by (2026-12-26): `make crossings` (doc/crossings.rst, 62 minutes on 8 cores, 334 minutes of
  CPU) ran function, enable, supply, powerup, testmode, shutdown, hold, bbm and enpulse's six
  pulses to their ends at all nine crossings, with no stepping note in any log; the clean-clone
  whole run at 5e00fa1 ran every transient bench to its end at the four corners, enpulse's six
  pulses at each, in 23.8 minutes on 8 cores and 144.3 minutes of user CPU for the whole run,
  against 12.0 and 67.6 at 35d05bb, before the fix (when enpulse ran at ss_cold alone).


## 24. Events lost through d_cosim

- Seen: in the logic bench under the planted fault tg_t_without_delay (TON = TM_OFS), the waveform
  missed TON's rise at 560 us but showed the one at 1850 us.
- Cause: with an output assigned straight from an input, Icarus merges the two nets, and the
  co-simulation shim misses some of their changes.
- Fix: every output of the co-simulation top leaves through a buf primitive
  (benches/logic_cosim.sv).

## 25. The kit's Verilog cells switch tg n and tg t at the same instant

- Seen: the logic bench's break-before-make checks read a gap of 0 ns on the unpatched RTL.
- Cause: the kit's Verilog cell models carry zero delays, so the two delay cells on TM_OFS did
  nothing in Icarus.
- Fix: apamir/liberty.py writes an SDF file of each arc's least delay from the kit's fast
  Liberty (about 0.24 ns a delay cell), which gives a gap of 0.48 ns.

## 26. Icarus reads an array element's bit as unknown

- Seen: in the reset test, `$isunknown` of a bit of an array element read 1 for a known value.
- Cause: Icarus evaluates `$isunknown` on such a bit select as unknown.
- Fix: the element is copied to a vector before the test (benches/logic_reset.sv).

## 27. The flow stopped on the RTL's dont_touch

- Seen: the flow's synthesis step stopped with "Error: synth_odb.tcl, 4 stoi".
- Cause: OpenROAD reads an instance's dont_touch attribute as an integer, and the RTL gave "true".
- Fix: `dont_touch = 1` in rtl/apamir_ctrl.sv.

## 28. The control's SPICE written from the flow's netlist stopped ss_cold transients

- Seen: with ip/apamir_ctrl.spice written from the flow's synthesised netlist by a short
  generator and the hints regenerated (`make nodeset`), enpulse at ss_cold stopped with
  "Timestep too small" at 4 of 6 pulses and function at ss_cold at 75.16 us. Every mismatch
  sample was drawn anew too, since the control is the first instance of apamir_amp (gain_mismatch
  at tt 20.356 V/V, offset 3.43 mV at ff_hot).
- Cause: the stop of item 23, which a small change of the netlist moves onto these runs.
- Fix: the hand-mapped SPICE stays, and the bench flow proves it the same logic as the flow's
  netlist with Yosys (apamir/ctrl_equiv.py), the latch loop cut at ON. The delay cells are
  buffers to Yosys, so the break before make is held by the flow's delayed-path check and the bbm
  bench.

## 29. A planted divider fault stopped every hinted deck

- Seen: the first model fault (the divider's top leg one unit short) made every deck stop on its
  .nodeset lines.
- Cause: the missing unit removed a divider node that the hints name.
- Fix: the planted fault leaves the bottom unit at its old length (div_bottom_unit_short), which
  keeps every node and moves the gain to about 21.2 V/V.

## 30. The model solved an operating point with OUT near -5 V

- Seen: a model .op of the model bench landed with OUT near -5 V.
- Cause: the common source's length modulation, written as (1 + VDS / VA), turned negative below
  VDS = -VA and made a second solution.
- Fix: the modulation is exp(VDS / VA), positive at any OUT, and the bench rejects a model .op
  with OUT beyond the rails.

## 31. The model's step overshot the transistors'

- Seen: the model's full-scale input step at tt peaked at 1.18 V, against 1.09 V in a one-off
  transistor transient of the same step (its deck not kept).
- Cause: node B had no swing limit in the model, so it went far below where the real stage stops
  while OUT slewed.
- Fix: the most current into B (ifold) and B's floor (b_low) come from two more block runs; the
  model now peaks at 1.10 V. The floor's sweep first ended at B = 0.1 V, too high for ss_cold,
  and now runs down to 10 mV.

## 32. The swing bench's sweep lost Newton at the rail

- Seen: the first swing deck, `signoff sim signoff/apamir.toml swing --corner tt`, swept VSENSE
  in 1 mV steps from the hinted state. At -10 mV and at +50 mV, where the ideal OUT crosses a
  rail and the loop opens, the point failed Newton, then gmin and source stepping and the
  transient fallback, and ngspice abandoned each sweep. The deck still printed the last points
  reached (18.7 and 21.2 mV) as the swing, and only ngspice's error kept them out of the table.
- Cause: each .dc point starts from the one before, and as the loop opens a 1 mV step moves the
  output stage's gate B by up to 0.24 V (sf_hot); the kit's PSP has no voltage limiting to bring
  Newton back from that far (item 18).
- Fix: steps of 0.1 mV, which solve directly at the four corners, and the deck prints no figure
  unless both sweeps reach their ends in the running state. A transient into 20 pF, run once at
  tt and not kept, ends at the same 4.545 and 9.760 mV.

## 33. Noise and CMRR, the stretch rows

- Seen: the whole run of 2026-12-26 on the extracted front, and again `signoff sim
  signoff/apamir.toml noise cmrr --corner tt,ss_cold,ff_hot,sf_hot -j 2`: noise 152.6, 139.7,
  170.2 and 174.9 nV/rtHz at tt, ss_cold, ff_hot and sf_hot (at most 150); CMRR 96.0, 90.4,
  102.6 and 76.5 dB (at least 80).
- The noise's parts: bench noise_parts (`make noise-parts`, noise/apamir_noise.toml) runs the
  noise bench at 1 kHz with ngspice's summary of every generator, and apamir.noise_parts adds them
  up by block, with the drawn units named after their schematic devices. Shares of the output
  noise power at sf_hot on the extracted front (the schematic agrees within 0.1 %); PSP's idid
  and igig are the channel's thermal noise, flicker its 1/f noise:

  | group | share | thermal | flicker | alone, input-referred |
  |---|---|---|---|---|
  | lower stacks M5A, M5B | 29.0 % | 17.2 % | 11.8 % | 94 nV/rtHz |
  | fold sources | 23.6 % | 11.6 % | 12.0 % | 85 nV/rtHz |
  | pair 1 | 18.2 % | 14.0 % | 4.2 % | 75 nV/rtHz |
  | pair 2 | 18.2 % | 14.0 % | 4.1 % | 75 nV/rtHz |
  | divider | 8.7 % | 8.7 % | 0 | 52 nV/rtHz |
  | tails | 1.2 % | 0.9 % | 0.4 % | 19 nV/rtHz |
  | regulator | 1.0 % | 0.3 % | 0.7 % | 18 nV/rtHz |
  | input switches | 0.2 % | 0.2 % | 0 | 7 nV/rtHz |
  | upper nMOS, output stage, bias, control | under 0.01 % each | | | |

  At tt the order is the same (stacks 26.0 %, fold sources 24.2 %, each pair 18.1 %, divider
  11.0 %). Thermal noise is two thirds of the power, flicker one third. The bias diode's noise
  reaches both tails and both fold sources alike and cancels.
- The noise's cause: the folded DDA adds both pairs' noise, and the load's current noise enters
  the midpoints XA, XB unattenuated. M5 carries 1.5 uA (its fold source's 0.5 uA and a half of
  each pair) in moderate inversion, against each pair's gm at 0.5 uA a side. The divider's 52
  nV/rtHz is its 152 kohm at FB, which the REF current row bounds from below.
- The CMRR's cause: pair 1's gain at a fixed tail current moves with its own common mode. OUT
  moves 7.5 uV from INN 0 to 0.3 V at VSENSE 0 and 0.90 mV at 20 mV, so the miss is a gain change,
  0.4 V times 2250 ppm, not an offset. The load holds XA and XB within 0.2 uV, so pair 1's source
  S1 follows INN while its drains stay: its VSB (bodies on VDD) falls by 0.26 V, which raises the
  slope factor and lowers gm1, and its VDS rises by 0.26 V from near its saturation edge, which
  raises gm1. The two terms oppose. At tt they nearly cancel; at sf_hot the fast pMOS give pair 1
  the most VDS at INN 0, so the VDS term is weak and the body term wins.
- Shown by runs, one change at a time on a scratch copy (`signoff sim signoff/apamir.toml cmrr
  --corner tt,sf_hot --schematic`, sf_hot 76.4 dB as drawn): both tails ideal current sources,
  77.3 dB (the tails' output resistance is about a tenth of the error); the input switches
  replaced by shorts, 76.4 dB (their leakage plays no part); the pairs' bodies on their sources,
  53.4 dB (the VDS term then stands alone). Pair 1 alone in a one-off deck, with an ideal
  0.991 uA tail and its drains held (sf_hot): its differential current at 20 mV, INN 0.3 V
  against 0 V, is -1720 ppm with the drains at 0.184 V (the amplifier's XA), -2910 ppm at 0.05 V
  (the VDS term weaker) and +3300 ppm with VSB held at 0.7 V (the body term gone). At 0.21 V it
  is -760 ppm at sf_hot and +1090 ppm at ff_hot.
- Attempts, CMRR (each with noise and cmrr at the four corners, `signoff sim signoff/apamir.toml
  noise --corner tt,ss_cold,ff_hot,sf_hot -j 2` and the same for cmrr; figures at tt, ss_cold,
  ff_hot, sf_hot):
  1. XA raised, so that pair 1's VDS term cancels its body term at sf_hot: MR6 in apamir_qset
     from W 7 to 4 um, the density ratio to M6 from 3.5 to 2, outside apamir_front. XA rises by 26
     to 30 mV (0.174 V at ss_cold to 0.216 V at ff_hot). A sweep on the schematic gave at sf_hot
     78.5 dB (W 5), 80.6 (4.2), 81.4 (4.0), 82.5 (3.8) and 84.0 (3.6), while ff_hot fell from 89.5
     to 82.4. On the extracted front with W 4: CMRR 89.9, 94.7, 84.4, 81.7 dB, met; noise 152.1,
     139.3, 169.4, 174.2 nV/rtHz. Every other row checked is met (`signoff sim` with the bench
     at the four corners unless named): gain 19.960 to 20.036 V/V; ref_current 0.331 uA; aol 98.4
     dB; phase margin 69.5 deg; headroom 19.2 mV (M6A at ff_hot, against 17.4 mV of the stacks
     before); supply 6.547 uA at tt; offset 2.46 mV at sf_hot with 5 samples; hold, testmode,
     enable, function (0.682 % at ff_hot), powerup at ss_cold, itail, mirror, and model at tt and
     ff_hot (0.228 %). No DC bench steps, with the hints unchanged. W 3.8 balanced the two hot
     corners best (83.35 dB each) but its enable transient at tt stopped at 68.4 us, the set
     window's end. With W 4.0, 4.1 and 4.2 alike, enpulse at ss_cold stopped at 5.045 us for the
     100 ns, 500 ns and 2 us pulses, as EN fell: item 23's stop, where the first Newton iterate of
     that step puts the control latch's nodes several volts off (in a copy of the run cut at
     5.1 us, `.param SWSOA=1` names xonq's nMOS first, at Vgs 5.2 V). With the bench's step
     ceiling at 5 ns, as item 23 found, all six pulses run: settling 6.7e-5 % at worst, window
     61.4 us at least. With item 23's fix (step guides and capacitors, 10 ns) the bench runs
     all six pulses at every corner with W 4 um too.
- Attempts, noise (on top of CMRR attempt 1; the front's changes on the schematic, with a
  copy of the headroom bench that judges the new fold strings whole, as it does the tails):
  1. Every PB leg at 4/3 of its current, outside the front: the bias diode of three lower units,
     its upper device W 8 to 6 um. Extracted front: noise 141.3, 130.0, 156.4, 161.1 nV/rtHz,
     missed at ff_hot and sf_hot; CMRR 77.2, 82.1, 75.0, 86.9 dB, missed at tt and ff_hot;
     headroom_ss_hot -2.5 mV (the regulator's tail XRTU); supply 8.38 uA; gain, aol, phase margin
     and offset met. Thermal noise falls only as the square root of the current, and flicker
     not at all.
  2. Fold sources at 0.25 uA: each lower device two strings of two W=10 L=10 units (400 um2 a
     side), the upper W 4 to 2 um, and MR6 W 8 um to keep the density ratio (`--schematic`):
     noise 134.5, 123.6, 149.5, 154.1 nV/rtHz, missed at sf_hot; CMRR 94.6, 90.8, 89.7, 78.1 dB,
     missed at sf_hot; headroom 20.3 mV; supply 6.05 uA; gain, aol, phase margin and offset met.
  3. The same with the tails at 1.5 uA (six strings, uppers W 12 um): noise 118.8 to 134.9, met,
     but CMRR 75.6, 78.9, 74.8, 89.2 dB. Pair 1 at 1.5 times its current density has a stronger
     VDS term at every corner, and MR6 no longer balances it (W 10 and 12 moved sf_hot alone).
     With the pairs of twelve units a device, so that their density stays, XCFF 0.9 pF for the
     larger gate load on FB and MR6 W 6 um (`--schematic`): noise 111.5, 103.8, 122.2, 126.9
     nV/rtHz, met; CMRR 91.4, 92.7, 82.9, 82.2 dB, met; gain 19.965 to 20.033 V/V; aol 102.1 dB;
     phase margin 69.2 deg; headroom 19.9 mV; supply 7.03 uA; offset 1.09 mV at sf_hot with
     5 samples; hold, testmode, enable, function (0.343 % at ff_hot) and itail met at the four
     corners.
- Fix: CMRR, attempt 1 (MR6 W 4 um), with item 23's fix for the enpulse bench. Noise: not
  landed, a stretch row printed as missed. Only the front's third attempt meets the row, and it
  changes apamir_front's pairs, tails, tail copy and fold sources, which need the layout drawn
  again (six tail strings, pairs of twelve units, fold strings), with its extracted figures and
  the transients of item 23 run again on it. The decks that
  showed the CMRR's cause read devices by their schematic names and are not kept.

## 34. The amplifier drew microamps in shutdown

- Seen: the review's short decks, then bench shutdown (VDD current averaged over 80 to 100 us of
  a transient from the shutdown operating point, EN low and the IREF sink off, extracted front):
  7.91 uA at tt, 0.19 uA at ff_hot once the path below was cut. The datasheet said leakage only.
- Cause: in apamir_qset nothing held GP in shutdown. ND sits at VSS, so XMNG is off, GP floated
  to about 0.55 V, and XMP1 passed 7.9 uA through XMUP into VQP, which XSDP holds at VSS.
- Fix: XGPS, a pMOS on ON, holds GP at VDD while ON is low. The rest is leakage, which one
  shutdown .op with each block on a supply source of its own splits (schematic, ff_hot, 1.32 V,
  85 C): the control's kit cells 115 nA, the timer 37 nA (30 nA of it the empty sensor's
  pull-down XEN1, off with CT at VSS), the level generator 12 nA (mostly the gates of XMP1 and
  XMP2 tunnelling into XPR once GP is at VDD), the IREF pin held at VDD into the sink's 100 Mohm
  13 nA, the input stage 10 nA. Most of the control's share is not its own: the nMOS set
  switches XSNN and XSPN, whose W=1 L=2 gates sit at VDD on QSET through shutdown, tunnel 13 nA
  out of XQS.
- Attempts on the leakage (`signoff sim signoff/apamir.toml shutdown --corner tt,ss_cold,ff_hot,sf_hot`):
  1. GP held at VDD alone: 18.4 nA at tt, 11.5 at ss_cold, 190.9 at ff_hot, 53.7 at sf_hot.
  2. Single-drive kit cells in the control (drive-2 cells leak twice as much, and every load
     there is a few fF) and the set switches' nMOS at W=0.3 L=2 (a third of the gate, still about
     150 kohm at ss_cold): 150.1 nA at ff_hot, 16.2 at tt.
  3. With attempt 2, the empty sensor's pull-down as two 2/0.5 um in series: 130.5 nA at ff_hot.
     It still misses, and it moves the sensor's trip point up by about n UT ln 2, toward the
     Schmitt trigger's lower threshold at ss_cold, so the single device stays.
- Where the 150 nA of ff_hot go, on the design as it stands (one-off copy of the shutdown deck at
  ff_hot from the transient set of 2026-12-26, each block on a 0 V source of its own, one .op,
  extracted front): control 74.3 nA, timer 37.1, the rest of the level generator 11.9, the bias
  block's own 15.4 (13.2 of it the IREF pin held at VDD by XMPBS into the sink's 100 Mohm), input
  stage 9.6, output stage 1.3, switches 0.1. Single cells at ff_hot in their shutdown states (one
  deck, each on its own source): dlygate4sd3_1 with its input low 13.9 nA, nand2_1 with both
  inputs high 9.3, inv_1 with its input high 4.7, nor2_1 2.9, the others 0.5 to 1.4; the two
  delay cells of the break-before-make path are 27.8 nA of the control's 74.
- Still open (signoff/pending): the row shutdown_current (at most 0.1 uA, review finding R28) is
  met at tt, ss_cold and sf_hot and missed at ff_hot. No single change closes it: a footer nMOS
  on EN under the empty sensor's pull-down XEN1 (two off devices in series) would take most of
  its 30 nA, and a switched supply for the test-mode cells, off in shutdown, about 46 nA more,
  but that supply adds a rail to the control, outside its flow and its one-cell-a-statement
  netlist, and a fast node at ON's edge of the kind item 23 is about. Neither is built.

## 35. DC solves still stepped at the crossings, in the test modes and from shutdown

- Seen: the whole run of 2026-12-26 and `make crossings` (signoff/pending, rows dc_solve and
  crossings; review finding R31). At ss_cold_high (ss, -20 C, 1.32 V) and sf_cold (sf, -20 C,
  1.08 V) the .op of gain and enable failed or landed outside the running state, an .op with
  TM_OFS and TM_ITAIL high failed at sf_hot, the first point of every transient that starts in
  shutdown (function, supply, shutdown, enable's and powerup's transients) came from gmin
  stepping, and the benches mirror and bbm, which had no hints, stepped at every corner.
- Cause: the hints of item 18 picked a process and nothing else, so a crossing took the levels of
  its process at another temperature or supply; they were of the running state in normal mode
  alone; and a mode or a state other than that one started Newton from levels a rail away.
- Fix: the settle bench now lists three states at every corner and crossing, at common mode 0
  and 0.3 V, on the extracted front and on the schematic (a DC sweep of the common mode from 0 V
  with EN low, an .op at VDD 0 V, and the enable sequence from a power-up ramp, with steps of at
  most 10 ns as item 23 asks). It starts from the hints of the last generation and alone may
  step, since it makes the hints for a circuit that may have changed since. apamir.nodeset fits each node's level in each state, for each process, with
  as many terms in temperature, supply and rhigh sheet resistance as the listed points can tell
  apart, so it is exact at each of them, and follows the common mode. EN's DC level picks the
  running state or shutdown, a transient from VDD 0 V the unpowered state, and the test pins set
  the switch controls, G1P and ICOPY. The temperature is read from the deck's .temp before any
  analysis, and alterparam and reset read the deck again where it is not the process's own (a
  crossing, or the row headroom_ss_hot). Every name of the front's nodes in either view gets a
  1e15 ohm resistor to VSS, so that its .nodeset expression finds a node. The bias block's hints
  alone serve mirror; bbm has its control's logic levels.
- Found on the first generation, in a whole run and `make crossings` (2026-12-26): those resistors
  also made nodes of names that no front of the run holds (the drawn front of item 22's attempt 3,
  whose hints the settle bench read), the settle bench listed them, and the next generation gave
  them hints and resistors again: 2484 names below the front, about 2250 of them in neither
  view. With them the .op of the command benches headroom and itail (and the model's block decks)
  stepped at every corner and crossing and landed outside the running state: headroom -124.5 mV
  at ss_cold, -10.4 mV at ff_hot_low. apamir.nodeset now keeps a front node only if the run's own
  cells.spice holds it (472 names); headroom and itail then solve directly (`signoff sim
  crossings/apamir_crossings.toml headroom itail mirror model modes --corner
  tt,ss_cold,ff_hot,sf_hot,ff_hot_low,sf_cold,ss_cold_high --samples 0`), headroom 6.2 mV at worst
  (ff_hot_low).
- Shown by `make crossings` of 2026-12-26 (doc/crossings.rst): every row has a value at all nine
  crossings, in every mode of bench modes, with no stepping note in any log; every row is met
  there but shutdown_current at ff_hot_low and ff_hot_slow_rc (item 34).
- Also found in that whole run: the bias block's hints for the mirror bench kept the common-mode
  parameter {vcm}, which that bench does not set, so ngspice stopped on a parse error at every
  corner (rows qfgsc_rout and qfgsc_compliance had no value). The bias block's hints now take the
  levels at common mode 0 (test in test_nodeset.py).
- Still stepping, and left: the model bench's block decks away from tt (the front alone with B
  held at A and the bias block in its hold state, which the amplifier's hints fit loosely, and
  the Verilog-A loops); the model's rows are met.
