# Apamir review table

This table covers each finding of the Apamir design review (R1 to R15). For each one it gives
what the design does about it and the bench row or test that shows the fix. The two cases from
the second review of the plan follow the table.

**Figures.** All figures are from the schematic: every analog block as transistors, in the
configuration of kind models, with estimated wire loads. Unless a line says otherwise, each comes
from the whole run `signoff run signoff/apamir.toml` (corners tt, ss_cold, ff_hot, sf_hot; the
README's table is from the same run), and the worst over the corners is given with its corner.
Benches and rows are named as in signoff/apamir.toml, and tests as in tests/. The state is
"shown" only where a named run or test shows the fix; otherwise it is "not yet", with the reason.
The specification's rows hold the limits of Apamir specification, section 8. Rows not yet met
stand in signoff/pending (Apamir specification, section 11).

| # | finding | what the design does | shown by | state |
|---|---|---|---|---|
| R1 | At INN 0 V, pair 1 drained into the load's diode node, with almost no drain-source voltage. It fell into triode, and the first-stage gain collapsed (worst at sf_hot). | Folded load: the pairs drain into the nMOS QFG-SC mirror's midpoints XA, XB, and 0.5 uA pMOS QFG-SC fold sources feed A and B (apamir_load). The pairs are W=8 L=8 in moderate inversion (apamir_dda). | Bench headroom, row headroom (worst VDS - VDsat of pairs, tails, fold sources and load stacks; point cm0: INP = INN = 0). Bench gain, row gain at vcm 0. | not yet at the hot corners. headroom is +29.1 mV at tt, but -33.9 mV at ff_hot, common mode 0: pair 1 runs in triode (VDS 0.159 V, VDsat 0.193 V). gain is met at tt and ss_cold (19.86..20.01 V/V) and at 0.15 and 0.3 V everywhere, but falls to 18.16 V/V (ff_hot) and 18.42 V/V (sf_hot) at common mode 0. Listed in signoff/pending; failure notes, item 8. |
| R2 | At the top of the range (INP 0.335 V, ss_cold, 1.08 V), the tail needs its margin plus 4 UT. That leaves too little room for the pair's VGS. | Pairs with VGS 0.35-0.50 V leave the tail 0.2 V under VDD at INP 0.335 V (apamir_dda). The pMOS level VQP takes its margin from a weak-inversion self-cascode, so the margin is PTAT and smaller when cold (apamir_qset). | Bench headroom, row headroom (point top: INN 0.3 V, INP 0.335 V), at ss_cold. | not yet: headroom at ss_cold, INP 0.335 V, is -7.3 mV (tail 1's upper device, VDS 0.089 V, VDsat 0.096 V); the finding holds. Listed in signoff/pending. |
| R3 | In the set window at ss_cold, VQP lies below the set pMOS's threshold, so QP stalls off its level. Power-up from 0 V cannot charge QP at all. | An nMOS beside each set pMOS closes during the window only. The comments in apamir_qset give its VGS - VT at ss_cold: about 0.3 V (QN) and 0.2 V (QP). A power-up bench was added. | Bench enable, rows qfg_set, qfg_set_p. Bench powerup, row powerup_set (ss_cold only). | shown: qfg_set at most 0.0044 mV and qfg_set_p at most 0.103 mV (ss_cold) over the corners; powerup_set 0.0037 mV at ss_cold, from 0 V. |
| R4 | aol at ff_hot: node B carried two input drains as well as the load, so it had half the planned resistance (about 65 dB against 70). | With the fold, the pair drains sit at XB under the mirror's cascode. R_B is now the fold source in parallel with the cascoded mirror output. | Bench aol, row aol at ff_hot. | shown: aol at least 76.3 dB (ff_hot) over the corners (limit 70), 91.3 dB at tt. |
| R5 | At bcs and 85 C the rhigh divider falls to about 1.31 Mohm, which puts the second-stage gain and the REF current out of budget. | Twenty equal rhigh units W=3 L=350: 3.2 Mohm typical, about 2.1 Mohm at bcs and 85 C; the REF current at full scale is 0.7 V over that, 0.33 uA (apamir_div). A row of the project's own, ref_current, holds it to 0.35 uA. | Bench aol, row aol at ff_hot. Bench gain prints iref_ua (the REF pin current) and idd_ua at full scale. Bench supply, row supply_current. | shown: ref_current 0.333 uA at ff_hot, the worst corner (limit 0.35; it was 0.353 uA with L = 330 um units, failure notes, item 7); supply_current 6.33 uA at tt (limit 12). aol as in R4. |
| R6 | The aol bench as first planned lifted the divider off OUT. It read about 5 dB high and would pass a failing design. | A two-injection probe sits between OUT and DIVT, the divider's top, brought out by apamir_amp. aol is T / beta at 0.1 Hz, with beta measured in the same run; the deck's comment says why. | The aol deck and its header comment; post `python3 -m apamir.post loop`. Tests test_tian_gives_true_loop_gain, test_tian_refuses_undriven_probe, test_aol_db_at_lowest_frequency, test_post_loop_on_ngspice. | shown: the deck, and the aol runs through that post at every corner (76.3..99.5 dB). |
| R7 | Both testmode readings were taken at zero input. A TM_OFS that switches nothing, or one that shorts the shunt, would still pass. | TM_OFS readings with VSENSE -5 and +35 mV at common mode 0 and 0.3 V, against the normal-mode output at zero input. The current into INP is printed (iinp_na). | Bench testmode, row offset_testmode. Faults tg_n_always_on and tg_t_control_swapped, both expected to fail offset_testmode. | shown: offset_testmode at most 0.023 mV (ff_hot) over the corners (limit 1). Both faults are caught in the whole run (faults 2 of 2): with tg t's controls swapped, G1P floats in offset mode and the transient readings miss by hundreds of mV; the readings moved from .op to transients for that reason (an .op gave the floating gate the value its leakage sets, and at ss_cold found no solution). |
| R8 | The enable bench's .op solved the shutdown state, so "final" was REF and the row divided by about zero. | EN has DC value VDD and a pulse from 0. The .op solves the running state, and the transient starts in shutdown. The deck prints en_op, out_final and ref_final. | Bench enable, row enable_settling. Test test_post_settle_fails (cases final_en_low, no_signal: the post refuses a final state with EN low or with no signal). | shown: enable_settling at most 0.0041 % (ss_cold) over the corners (limit 1); tests test_post_settle_fails. |
| R9 | Gain under mismatch: the tails and divider alone gave 1.7 % at 3 sigma, so 2-4 % of parts fell outside 19.7-20.3 V/V. | Tails built from four unit instances each, for a common-centroid array (not m). The divider's bottom unit is 1050 um2, for a ratio sigma of 0.16 % (apamir_div). A mismatch row of the project's own was added. | Bench gain with post `python3 -m apamir.post gain` (gain_worst). Row gain_mismatch: 30 fixed-seed samples, 3sigma, vcm 0 and 0.3 V, at tt, ff_hot and sf_hot. | not yet: at tt the row's 3 sigma is 19.56 V/V at common mode 0 (limit 19.7), and at sf_hot 14 of 60 samples find only a half-on DC state, which the gain bench refuses to measure (failure notes, item 5). Listed in signoff/pending; see also case 1 below. |
| R10 | The output stage was long-L in moderate inversion, with low gm and a large gate on B. PM was 45-55 deg at full scale on ff_hot, and the stage went into triode at OUT 0.1-0.2 V. | The common source is a stack of eight W=2 L=0.15 segments in weak to moderate inversion, with gm about 35 uS and a 30 fF gate. Cc is 2 pF with Rz 25 kohm (apamir_out). | Bench stability, row phase_margin at VSENSE -5, 0 and 35 mV. Bench gain, row gain (includes -5 mV). | shown: phase_margin at least 69.6 deg (ss_cold, VSENSE 35 mV) over the corners (limit 50). gain at -5 mV is met at tt and ss_cold; at the hot corners, common mode 0, it misses with the rest of that row (R1). |
| R11 | QFG hold at -20 C: the cut-off set pMOS leaks far less than gate tunnelling draws. QN sinks with no restoring force, and the .op solves that broken state. | Hold bias: each set pMOS has its gate at its level minus the VSG of a replica at about 1 nA. It conducts about 0.5 nA either way, ten times or more the node's leakage (apamir_qset). | Bench hold, row hold_balance. Bench enable, rows qfg_held, qfg_held_p. | shown: hold_balance at most 0.35 mV (sf_hot), qfg_held at most 0.045 mV (ss_cold), qfg_held_p at most 0.348 mV (sf_hot), over the corners (limit 10). |
| R12 | The plan's L = 16 um load devices lay outside the models' L range of 0.13-10 um. | Every MOS L in the block files is within range; the longest is 10 um. Long devices are series stacks: the load's M5 uses 16 x 1.5 um segments, and the output's common source uses 8 x 0.15 um. signoff counts ngspice's parameter-limit and checkvalid warnings as a fault of the run. | The block files (apamir_load, apamir_out comments); every bench run. | shown by the files; every run of the whole run completed without a parameter-limit warning counted against it. |
| R13 | An EN-low pulse shorter than the timer cap's discharge gave no new set window, although shutdown disturbed every QFG node. | A strong nMOS pair empties the timer cap within 50 ns, and the Schmitt output is reset in shutdown (apamir_timer). The control latch also holds ON low until the cap reads empty (see case 2). | Bench enpulse, rows enpulse_settling and enpulse_window: EN-low pulses of 5, 25, 50, 100, 500 ns and 2 us, at ss_cold. | shown: at ss_cold, every EN-low pulse from 5 ns to 2 us gives a new window of 58.4..60.2 us and a settling error of at most 0.0041 % (enpulse_window, enpulse_settling). |
| R14 | With the IREF path open in shutdown, a constant sink drove the pin to -100 V in the bench. On silicon the sink would dump its charge into PB at enable. | Port contract: the chip's sink is on with EN only. Benches that switch EN gate the 1 uA sink with a 1 us edge, and every bench has 100 Mohm in parallel. MPBS holds PB at VDD in shutdown, and RQP slows QP's rise at enable (apamir_bias, apamir_qset). | The IREF sources of every bench. Bench enable (starts in shutdown), rows iref_pin_low and iref_pin_high. | shown: iref_pin_low at least 0.616 V (ss_cold), iref_pin_high at most 1.354 V (ff_hot; limit 1.37) over shutdown, enable and running (failure notes, item 2). |
| R15 | The second-pole budget left out node B's capacitance and the common source's real gm, so the settling and MIM-area budgets were optimistic. | The budgets were recomputed with the fold and the new common source: p2 about 265 kHz, PM about 70 deg, 1 % settling in about 20 us. The block files carry about 8.7 pF of cap_cmim (CQP 3, CQN 2, Cc 2, timer 1.7 pF). | Bench stability, row phase_margin. Bench enable, row enable_settling. | shown: phase_margin at least 69.6 deg and enable_settling at most 0.0041 % over the corners. |

Other rows of the whole run:
- function_tt: 0.165 % of span at tt (limit 2). function misses at ff_hot with 2.084 % (listed).
- offset: 5.13 mV, |mean| + 3 sigma over 30 samples at tt (limit 6).
- tail_copy_5pct: 0.99992..1.0001 over the corners.
- Stretch rows, printed and missed: noise at most 410 nV/rtHz (sf_hot; limit 150) and cmrr at
  least 48.8 dB (ff_hot; limit 80).

Not built yet, all listed in signoff/pending: the Verilog-A model (model_gain), the logic's bench
and flow (logic_bench, logic_slack, logic_routed), the drawn apamir_front with its layout,
extraction and analog configuration, and the model, layout and logic faults.

## Second review of the plan

A second review of the plan raised two cases; both held for the plan as written and are entered,
in brief, in doc/design_review.rst.

**Case 1: the gain budget.** The plan's gain-error terms add up to more than the 1.5 % that the
gain row allows (Apamir specification, sections 8 and 12), the budget leaves out that the input
offset shifts OUT at the -5 mV point toward the output stage's low end, and the project's row
for gain under mismatch drew its samples at typical only.

Status: **still open (listed)** in signoff/pending.
- The row gain_mismatch now runs at tt, ff_hot and sf_hot, common mode 0 and 0.3 V, over 30
  fixed-seed samples at 3 sigma; its figure is each sample's point farthest from 20 V/V (bench
  gain, post `python3 -m apamir.post gain`, gain_worst).
- It misses at tt: 19.56 V/V at common mode 0 (limit 19.7), so the case holds on the schematic.
- At sf_hot 14 of 60 samples find only a half-on DC state; the gain bench refuses to print a
  gain from it (failure notes, item 5), so those runs give no value.
- The gain row itself misses at ff_hot and sf_hot at common mode 0 (18.16 and 18.42 V/V), from
  pair 1 in triode (R1); the budget is to be split again with the corners.

**Case 2: short EN-low pulses.** An EN-low pulse shorter than the 50 ns the plan gives the
timer's discharge still disturbs the quasi-floating gates, but might start no new set window.

Status: **already handled** by the design, shown at ss_cold in the whole run.
- The control latch (apamir_ctrl, from rtl/apamir_ctrl.sv) has D tied high, TEMPTY as its gate
  and EN as its reset, so it latches any EN low, however short.
- ON stays low, holding shutdown and the timer cap's discharge, until the cap is sensed empty
  (TEMPTY); only then can a new window start. The timer's Schmitt output is reset in shutdown,
  so no stale TDONE can cut the next window short.
- Rows enpulse_settling and enpulse_window, EN-low pulses of 5, 25, 50, 100, 500 ns and 2 us at
  ss_cold: every width gives a new window of 58.4..60.2 us and a settling error of at most
  0.0041 %.
