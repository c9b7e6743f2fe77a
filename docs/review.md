# Apamir review table

This table covers each finding of the Apamir design review (R1 to R15). For each one it gives
what the design does about it and the bench row or test that shows the fix. The two cases from
the second review of the plan follow the table.

**Figures.** All figures are from the schematic: every analog block as transistors, in the
configuration of kind models, with estimated wire loads. Each was made at the typical corner
(tt: 1.2 V, 27 C) by `signoff sim signoff/apamir.toml BENCH --corner tt`. No whole
`signoff run` has been made yet. So nothing here is measured at ss_cold, ff_hot or sf_hot, and
the offset row is the only mismatch figure so far. Benches and rows are named as in
signoff/apamir.toml, and tests as in tests/test_measure.py. The state is "shown" only where a
named run or test shows the fix; otherwise it is "not yet", with the reason. The specification's
rows hold the limits of Apamir specification, section 8. The project's own rows add the review's
checks. Rows not yet met stand in signoff/pending (Apamir specification, section 11).

| # | finding | what the design does | shown by | state |
|---|---|---|---|---|
| R1 | At INN 0 V, pair 1 drained into the load's diode node, with almost no drain-source voltage. It fell into triode, and the first-stage gain collapsed (worst at sf_hot). | Folded load: the pairs drain into the nMOS QFG-SC mirror's midpoints XA, XB, and 0.5 uA pMOS QFG-SC fold sources feed A and B (apamir_load). The pairs are W=8 L=8 in moderate inversion (apamir_dda). | Bench headroom, row headroom (worst VDS - VDsat of pairs, tails, fold sources and load stacks; point cm0: INP = INN = 0). Bench gain, row gain at vcm 0. | not yet. headroom misses at tt with margin -0.16 mV: the load's M5 stacks sit at their saturation edge by the design of the VQN level generator, and the lower pMOS units on PB sit 2-5 mV above VDsat. This is being adjusted. gain is met at tt: 19.859..19.991 V/V over vcm 0, 0.15 and 0.3 V. sf_hot has not been run, and the hot corners are known to lose gain at vcm 0 (failure notes: first-stage gm falls as the tail node rises). |
| R2 | At the top of the range (INP 0.335 V, ss_cold, 1.08 V), the tail needs its margin plus 4 UT. That leaves too little room for the pair's VGS. | Pairs with VGS 0.35-0.50 V leave the tail 0.2 V under VDD at INP 0.335 V (apamir_dda). The pMOS level VQP takes its margin from a weak-inversion self-cascode, so the margin is PTAT and smaller when cold (apamir_qset). | Bench headroom, row headroom (point top: INN 0.3 V, INP 0.335 V), at ss_cold. | not yet: the row misses at tt (see R1), and ss_cold has not been run. |
| R3 | In the set window at ss_cold, VQP lies below the set pMOS's threshold, so QP stalls off its level. Power-up from 0 V cannot charge QP at all. | An nMOS beside each set pMOS closes during the window only. The comments in apamir_qset give its VGS - VT at ss_cold: about 0.3 V (QN) and 0.2 V (QP). A power-up bench was added. | Bench enable, rows qfg_set, qfg_set_p. Bench powerup, row powerup_set (ss_cold only). | not yet. At tt: qfg_set 0.0003 mV, qfg_set_p 0.012 mV, set_window 55.6 us. ss_cold, the corner of the finding, has not been run, so powerup_set has not been run either. |
| R4 | aol at ff_hot: node B carried two input drains as well as the load, so it had half the planned resistance (about 65 dB against 70). | With the fold, the pair drains sit at XB under the mirror's cascode. R_B is now the fold source in parallel with the cascoded mirror output. | Bench aol, row aol at ff_hot. | not yet. aol is 85.1 dB at tt (limit 70), but ff_hot has not been run. |
| R5 | At bcs and 85 C the rhigh divider falls to about 1.31 Mohm, which puts the second-stage gain and the REF current out of budget. | Twenty equal rhigh units W=3 L=330: 3.0 Mohm typical, 2.0 Mohm at bcs and 85 C. By hand, the REF current is 0.23 uA at full scale (apamir_div). | Bench aol, row aol at ff_hot. Bench gain prints iref_ua (the REF pin current) and idd_ua at full scale. Bench supply, row supply_current. | not yet. supply_current is 6.35 uA at tt (limit 12). aol at ff_hot has not been run, and no row yet holds iref_ua to 0.35 uA. |
| R6 | The aol bench as first planned lifted the divider off OUT. It read about 5 dB high and would pass a failing design. | A two-injection probe sits between OUT and DIVT, the divider's top, brought out by apamir_amp. aol is T / beta at 0.1 Hz, with beta measured in the same run; the deck's comment says why. | The aol deck and its header comment; post `python3 -m apamir.post loop`. Tests test_tian_gives_true_loop_gain, test_tian_refuses_undriven_probe, test_aol_db_at_lowest_frequency, test_post_loop_on_ngspice. | shown: the deck, and the aol run at tt through that post (85.1 dB). |
| R7 | Both testmode readings were taken at zero input. A TM_OFS that switches nothing, or one that shorts the shunt, would still pass. | TM_OFS readings with VSENSE -5 and +35 mV at common mode 0 and 0.3 V, against the normal-mode output at zero input. The current into INP is printed (iinp_na). | Bench testmode, row offset_testmode. Faults tg_n_always_on and tg_t_control_swapped, both expected to fail offset_testmode. | not yet. offset_testmode is 6.6e-5 mV at tt (limit 1), over all four readings. The faults' patches are written (tests/faults), but neither fault has been run yet (no whole run has been made). |
| R8 | The enable bench's .op solved the shutdown state, so "final" was REF and the row divided by about zero. | EN has DC value VDD and a pulse from 0. The .op solves the running state, and the transient starts in shutdown. The deck prints en_op, out_final and ref_final. | Bench enable, row enable_settling. Test test_post_settle_fails (cases final_en_low, no_signal: the post refuses a final state with EN low or with no signal). | shown: enable_settling is 1.2e-4 % at tt (limit 1). |
| R9 | Gain under mismatch: the tails and divider alone gave 1.7 % at 3 sigma, so 2-4 % of parts fell outside 19.7-20.3 V/V. | Tails built from four unit instances each, for a common-centroid array (not m). The divider's bottom unit is 990 um2, for a ratio sigma of 0.16 % (apamir_div). A mismatch row of the project's own was added. | Bench gain with post `python3 -m apamir.post gain` (gain_worst). Row gain_mismatch: 30 fixed-seed samples, 3sigma, vcm 0 and 0.3 V, at tt, ff_hot and sf_hot. | not yet. At tt, 4 of the 60 samples find no operating point (ngspice's .op gives up), so the row is not measured. ff_hot and sf_hot have not been run. See also case 1 below. |
| R10 | The output stage was long-L in moderate inversion, with low gm and a large gate on B. PM was 45-55 deg at full scale on ff_hot, and the stage went into triode at OUT 0.1-0.2 V. | The common source is a stack of eight W=2 L=0.15 segments in weak to moderate inversion, with gm about 35 uS and a 30 fF gate. Cc is 2 pF with Rz 25 kohm (apamir_out). | Bench stability, row phase_margin at VSENSE -5, 0 and 35 mV. Bench gain, row gain (includes -5 mV). | not yet. At tt phase_margin is 74.1..78.1 deg (limit 50) and gain is met at -5 mV. ff_hot, the corner of the finding, has not been run. |
| R11 | QFG hold at -20 C: the cut-off set pMOS leaks far less than gate tunnelling draws. QN sinks with no restoring force, and the .op solves that broken state. | Hold bias: each set pMOS has its gate at its level minus the VSG of a replica at about 1 nA. It conducts about 0.5 nA either way, ten times or more the node's leakage (apamir_qset). | Bench hold, row hold_balance. Bench enable, rows qfg_held, qfg_held_p. | not yet. At tt: hold_balance 0.125 mV, qfg_held 0.010 mV, qfg_held_p 0.124 mV (limit 10). The other corners, including ss_cold at -20 C, have not been run. |
| R12 | The plan's L = 16 um load devices lay outside the models' L range of 0.13-10 um. | Every MOS L in the block files is within range; the longest is 10 um. Long devices are series stacks: the load's M5 uses 16 x 1.5 um segments, and the output's common source uses 8 x 0.15 um. signoff counts ngspice's parameter-limit and checkvalid warnings as a fault of the run. | The block files (apamir_load, apamir_out comments); every bench run. | shown by the files. The tt runs of the rows above completed with their figures. |
| R13 | An EN-low pulse shorter than the timer cap's discharge gave no new set window, although shutdown disturbed every QFG node. | A strong nMOS pair empties the timer cap within 50 ns, and the Schmitt output is reset in shutdown (apamir_timer). The control latch also holds ON low until the cap reads empty (see case 2). | Bench enpulse, rows enpulse_settling and enpulse_window: EN-low pulses of 5, 25, 50, 100, 500 ns and 2 us, at ss_cold. | not yet. At tt every width gave a new window of 52.4..54.6 us and a settling error below 2e-5 %. The rows are judged at ss_cold, which has not been run. |
| R14 | With the IREF path open in shutdown, a constant sink drove the pin to -100 V in the bench. On silicon the sink would dump its charge into PB at enable. | Port contract: the chip's sink is on with EN only. Benches that switch EN gate the 1 uA sink with a 1 us edge, and every bench has 100 Mohm in parallel. MPBS holds PB at VDD in shutdown, and RQP slows QP's rise at enable (apamir_bias, apamir_qset). | The IREF sources of every bench. Bench enable (starts in shutdown), rows iref_pin_low and iref_pin_high. | shown at tt: iref_pin_low 0.805 V, iref_pin_high 1.212 V over shutdown, enable and running. The other corners have not been run. |
| R15 | The second-pole budget left out node B's capacitance and the common source's real gm, so the settling and MIM-area budgets were optimistic. | The budgets were recomputed with the fold and the new common source: p2 about 265 kHz, PM about 70 deg, 1 % settling in about 20 us. The block files carry about 8.7 pF of cap_cmim (CQP 3, CQN 2, Cc 2, timer 1.7 pF). | Bench stability, row phase_margin. Bench enable, row enable_settling. | shown at tt: phase_margin 74.1..78.1 deg and enable_settling 1.2e-4 %. Not yet at ff_hot (PM) or ss_cold (settling), which have not been run. |

Other rows measured at tt:
- function_tt: 0.451 % of span (limit 2).
- offset: 5.18 mV at 3 sigma over 30 samples (limit 6).
- tail_copy_5pct: 0.99996.
- Stretch rows, printed and missed: noise 376 nV/rtHz (limit 150) and cmrr 74.4 dB (limit 80).

Not built yet, all listed in signoff/pending: the Verilog-A model (model_gain), the logic's bench and flow (logic_bench, logic_slack, logic_routed), and the drawn apamir_front with its layout, extraction and analog configuration.

## Second review of the plan

A second review of the plan raised two further cases.

**Case 1: the gain budget.** The plan's gain-error terms add up to more than the 1.5 % that the
gain row allows (Apamir specification, sections 8 and 12). The budget also leaves out that the
input offset shifts OUT at the -5 mV point. A shift of 20 times the offset is about 0.1 V at the
measured 3 sigma of 5.18 mV, and it moves OUT toward the output stage's low end, where loop gain
is lowest. On top of that, the project's row for gain under mismatch drew its samples at typical
only.

Status: **still open (listed)** in signoff/pending. The row gain_mismatch now runs at tt, ff_hot
and sf_hot. It uses bench gain with post `python3 -m apamir.post gain`, which prints gain_worst
(the point's gain farthest from 20 V/V), over 30 fixed-seed samples at 3 sigma, common mode 0 and
0.3 V.
- At tt the gain row is met on the schematic: 19.859..19.991 V/V over common mode 0, 0.15 and
  0.3 V.
- The mismatch row is not yet measured in full: 4 of its 60 samples at tt find no operating point
  (ngspice's .op gives up).
- The hot corners are known to lose gain at common mode 0: first-stage gm falls as the tail node
  rises (failure notes).
- The budget itself has not yet been re-split.

**Case 2: short EN-low pulses.** An EN-low pulse shorter than 50 ns still disturbs the
quasi-floating gates, but it might start no new set window.

Status: **handled by the design**, shown at tt. The rows' own corner, ss_cold, has not been run.
- The control latch (apamir_ctrl, from rtl/apamir_ctrl.sv) has D tied high, TEMPTY as its gate
  and EN as its reset. So it latches any EN low, however short.
- ON stays low, holding shutdown and the timer cap's discharge, until the cap is sensed empty
  (TEMPTY). Only then can a new window start.
- The timer's Schmitt output is reset in shutdown, so no stale TDONE can cut the next window
  short.
- Rows enpulse_settling and enpulse_window run EN-low pulses of 5, 25, 50, 100, 500 ns and 2 us
  (bench enpulse). At tt every width gave a new window of 52.4..54.6 us and a settling error below
  2e-5 %.
- Both rows are judged at ss_cold in the whole run.
