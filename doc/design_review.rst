Apamir design review
====================

The plan was reviewed before any circuit was drawn (findings R1 to R15), read again for its
budgets and enable sequence (cases 1 and 2), reviewed on the first cut (R16 to R21), and
reviewed once more on the direction taken for the corners (R22 to R26), and on the built
specification (R27 to R31). Every finding came with
a failing case worked through the plan or the circuit. The table keeps each one with its
severity, what the design does about it, and the row, bench, test or make target that covers it.

Severity is graded as follows:

- high: a row of the specification fails in the case, or a bench passes a part that fails.
- medium: a budget or margin is short, or a case lies outside what the rows reach.
- low: the files say something other than the circuit does.

Rows are named as in signoff/apamir.toml and the limits file it includes, and tests as in
tests/. The state column gives the figures of the whole run ``signoff run signoff/apamir.toml``
of 2026-12-25 on a clean clone, as CI runs it (corners tt, ss_cold, ff_hot and sf_hot, with
apamir_front's extracted netlist and every other block on its schematic), the run behind the
README's table, unless it names another.

The input stage was redesigned for R16 to R26: weak-inversion pairs of eight W=12.5 L=10 units a
device with their bodies on VDD (doc/failures.md, items 14 and 17), tails of four strings of two
W=16 L=8 units, lower stacks of 100 minimum-length segments, a regulated cascode at B, and DC
hints at each corner's own running state (R18, doc/failures.md, item 18).

Offset contributors (R17, R24), a one-off study whose decks are not kept: the standard deviation
of the offset at tt, common mode 0, 30 fixed seeds, with the mismatch of one group at a time and
none elsewhere (offset bench, schematic, on the previous pair version, two W=100 L=10 units a device in wells on the tails;
the other groups are unchanged since). With the pairs of 12.5 um units and every block's
mismatch, the whole run on the extracted front gives 0.70 mV at the same point.

=====================================  ==========
group with mismatch                    sigma, mV
=====================================  ==========
every device of the input stage        0.95
the load's lower stacks (M5A, M5B)     0.93
fold sources (XFAU, XFBU, XFAL, XFBL)  0.19
input pairs                            0.09
cascode regulator at B                 0.07
tails                                  0.00
upper devices M6A, M6B                 0.00
=====================================  ==========

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 18 18

   * - #
     - failing case
     - severity
     - fix, or why none
     - covered by
     - state
   * - R1
     - Pair 1 at INN 0 V drained into the load's diode node, with VSD near zero, so it ran in
       triode and the first stage lost its gain (worst at sf_hot).
     - high
     - Folded load. The pairs drain into the nMOS mirror's midpoints XA and XB, and two 0.5 uA
       pMOS QFG-SC fold sources feed A and B.
     - rows headroom (point cm0), gain at vcm 0
     - met: headroom 17.4 mV at worst (ff_hot; point cm0), gain 19.978 to 20.037 V/V at every
       corner and common mode
   * - R2
     - At INP 0.335 V, ss_cold, 1.08 V, the QFG-SC tail needs its margin plus 4 UT, which
       leaves too little room for the pair's VSG.
     - high
     - The top check uses INP 0.335 V and the tail's real need. The VQP margin is PTAT, so the
       tail needs less when cold.
     - row headroom (point top) at ss_cold
     - met: headroom at INP 0.335 V 18.3 mV at ss_cold, and 20.9 mV at ss, 85 C (headroom_ss_hot)
   * - R3
     - In the set window at ss_cold, VQP lies below the set pMOS's threshold, so QP stalls.
       Power-up from 0 V cannot charge QP at all.
     - high
     - An nMOS closes beside each set pMOS during the window only.
     - rows qfg_set, qfg_set_p (bench enable), powerup_set (bench powerup, ss_cold)
     - met (qfg_set_p 0.083 mV at ss_cold, powerup_set 0.068 mV at ss_cold)
   * - R4
     - Node B carried two input drains besides the load, so aol at ff_hot was about 65 dB.
     - high
     - With the fold, R_B is the fold source in parallel with the cascoded mirror output.
     - row aol at ff_hot
     - met (aol 98.3 dB at ff_hot, the lowest corner)
   * - R5
     - At bcs and 85 C the rhigh divider falls to about 1.31 Mohm, which overloads the
       output stage and draws 0.53 uA from REF.
     - medium
     - Twenty rhigh units W=3 L=350 um, 3.2 Mohm typical and about 2.1 Mohm at bcs and 85 C.
     - rows ref_current, aol, supply_current
     - met (ref_current 0.331 uA at ff_hot)
   * - R6
     - The planned aol bench lifted the divider off OUT and read about 5 dB high, so it would
       pass a failing part.
     - high
     - A two-injection loop probe sits between OUT and DIVT, and aol is T over beta from the
       same run.
     - bench aol; tests test_tian_gives_true_loop_gain, test_aol_db_at_lowest_frequency,
       test_post_loop_on_ngspice
     - shown (tests pass, aol at every corner)
   * - R7
     - Both testmode readings were taken at zero input, so a TM_OFS that switched nothing, or
       shorted the shunt, would pass.
     - high
     - Offset-mode readings at VSENSE -5 and +35 mV, common mode 0 and 0.3 V, taken from
       transients entered from normal mode.
     - row offset_testmode; faults tg_n_always_on, tg_t_control_swapped
     - met (0.004 mV at ff_hot); both faults caught
   * - R8
     - The enable bench's .op solved the shutdown state, so the final value was REF and the
       row divided by about zero.
     - high
     - EN has DC value VDD and a pulse from 0. The .op solves the running state and the
       transient starts in shutdown.
     - row enable_settling; test test_post_settle_fails
     - met (0.031 % at sf_hot)
   * - R9
     - Tail and divider mismatch alone gave 1.7 % at 3 sigma, so 2 to 4 % of parts missed
       19.7 to 20.3 V/V.
     - high
     - Common-centroid tails of unit instances, a 1050 um2 divider unit, and a mismatch row of
       the project's own.
     - row gain_mismatch (30 samples, tt, ff_hot, sf_hot)
     - missed at tt (19.674 V/V) and sf_hot (19.6999 V/V), 0.3 V, worst
       point 35 mV, pending; see R25 and R26
   * - R10
     - A long-L common source in moderate inversion had low gm and a large gate on B, giving
       PM 45 to 55 deg at full scale on ff_hot and triode at OUT 0.1 V.
     - high
     - The common source is a stack of eight W=2 L=0.15 um segments in weak to moderate
       inversion, with Cc 2 pF and Rz 25 kohm.
     - row phase_margin at VSENSE -5, 0 and 35 mV; row gain at -5 mV
     - met (phase_margin 69.4 deg at ff_hot, 35 mV)
   * - R11
     - At -20 C the cut-off set pMOS leaks far less than the gate tunnelling draws, so QN sinks
       with no restoring force.
     - high
     - Each set pMOS is biased at the edge of conduction by a replica, so it conducts about
       0.5 nA either way.
     - rows hold_balance, qfg_held, qfg_held_p
     - met (hold_balance 0.125 mV at sf_hot)
   * - R12
     - L = 16 um load devices lay outside the models' 0.13 to 10 um range.
     - medium
     - Every L is 10 um or less. Longer devices are series stacks.
     - every bench run (signoff counts parameter-limit warnings against the run)
     - shown: no L or W range warning in the whole run's logs (the rhigh and rppd models' vmax
       warnings appear in runs that stepped)
   * - R13
     - An EN-low pulse shorter than the timer cap's discharge gave no new set window, so the
       mirrors ran starved for seconds at -20 C.
     - medium
     - A strong nMOS empties the timer cap within 50 ns, and the Schmitt output is reset in
       shutdown.
     - rows enpulse_settling, enpulse_window (5 ns to 2 us, every corner); at RTL level, row
       logic_bench (EN-low pulses of 2.9 ns to 2 us, each latched; a window of 51.6 to 60 us after
       each EN rise that was held to the window's end)
     - met (window 61.3 us or more, error 6.5e-5 % at worst); at every corner since R27, window
       49.3 us or more, error 3.7e-5 % at worst (whole run at 5e00fa1)
   * - R14
     - With the IREF path open in shutdown, the bench's constant sink drove the pin to -100 V.
     - medium
     - The chip's sink is on with EN only. Every bench gates it with a 1 us edge and keeps
       100 Mohm beside it.
     - rows iref_pin_low, iref_pin_high (bench enable)
     - met (0.616 V to 1.339 V)
   * - R15
     - The second-pole budget left out node B's capacitance and the common source's real gm.
     - medium
     - Budgets recomputed with the fold and the new common source.
     - rows phase_margin, enable_settling
     - met (as R10 and R8)
   * - case 1
     - The gain-error terms add up to more than 1.5 %, and the offset at VSENSE -5 mV moves
       OUT toward the output stage's low end. The mismatch row drew samples at tt only.
     - high
     - gain_mismatch runs at tt, ff_hot and sf_hot. The budget is split again in R25 and R26.
     - row gain_mismatch
     - missed at tt (19.674 V/V) and sf_hot (19.6999 V/V), pending; see
       R25 and R26
   * - case 2
     - An EN-low pulse shorter than the timer's 50 ns discharge might start no new set window.
     - medium
     - The control latch holds shutdown from any EN low until the timer reads empty.
     - rows enpulse_settling, enpulse_window
     - met (as R13)
   * - R16
     - The DDA's gain is 20 gm1/gm2, and loop gain does not correct it. At ff_hot and sf_hot,
       common mode 0, pair 1 sits below VDsat and the gain is 18.16 V/V. At +4.6 mV of
       headroom it was still only 19.700 V/V.
     - high
     - Pair 1 several UT clear of VDsat at common mode 0 at every corner, with matched tails.
       Planned through R22 and R23.
     - rows gain (vcm 0, every corner), headroom, gain_mismatch
     - met: gain 19.978 to 20.037 V/V at every corner and common mode 0, 0.15 and 0.3 V; headroom
       17.4 mV at worst (ff_hot)
   * - R17
     - Offset sigma is 1.58 mV at tt (5.13 mV at 3 sigma), and a -3 sigma part takes OUT near
       0 V at VSENSE -5 mV.
     - high
     - Offset brought to about 3 mV at 3 sigma (R24). The swing near VSS is taken up in R25.
     - row offset at every corner; row gain_mismatch
     - offset met on all 240 runs (mean magnitude plus 3 sigma 2.56 mV at worst, sf_hot;
       clean-clone whole run of 2026-12-26, with the IREF hint of R18); the near-VSS swing as R25
   * - R18
     - DC benches started from hints taken at tt. Away from tt the .op fell back to source
       stepping and could land in the latch's half-on state (14 of 60 sf_hot samples).
     - high
     - Hints valid at every corner and sample, with the logic and latch nodes at their rail
       levels, and no fallback.
     - the whole run, every sample measured and no fallback note; make nodeset; tests in
       test_nodeset.py
     - partly met, pending (dc_solve): without mismatch the .op of gain, aol, stability, cmrr,
       noise, hold, testmode, enpulse and headroom solves directly at every corner; in the whole
       run of 2026-12-25, 51 of 420 mismatch runs stepped, 5 on to the transient fallback. The
       IREF pin's missing hint was the cause (doc/failures.md, item 21): with it, in the
       clean-clone whole run of 2026-12-26, every DC bench and all 420 mismatch runs solve
       directly, itail with its test-mode hints. With R31's hints (doc/failures.md, item 35), in
       the clean-clone whole run of 2026-12-26 at 5e00fa1, no run.log or command log of any bench
       notes stepping or a fallback, the 436 mismatch runs, the transients' first points, mirror
       and bbm among them, except the model bench's block decks at ss_cold and ff_hot (item 35):
       met
   * - R19
     - The offset row was locked at tt only.
     - medium
     - The lock holds offset at all four corners.
     - row offset
     - the row holds the four corners; met there on all 240 runs (2.56 mV at worst, clean-clone
       whole run of 2026-12-26)
   * - R20
     - apamir_dda's comment gave the pairs as W=8 L=8. The devices are W=5 L=10.
     - low
     - Comments follow the devices, with a size's reason beside its device. Done for the
       blocks not being redesigned.
     - reading the block files
     - comments beside the devices; apamir_dda's and apamir_load's rewritten with the redesign
   * - R21
     - At ss, 85 C, 1.08 V, INP 0.335 V, tail 1's upper device reads VDS 0.077 V against VDsat
       0.132 V. The four corners miss this crossing.
     - high
     - The pairs' VSG kept inside the window that both ends allow, with XA and XB lower.
       The case is kept as a row.
     - headroom at ss_hot_low (make crossings, doc/crossings.rst); a row of its own with the
       redesign
     - met: headroom_ss_hot 20.9 mV (ss, 85 C, 1.08 V, row of its own), and 20.9 mV at ss_hot_low
       in make crossings (doc/crossings.rst); ss_cold_high and sf_cold find no running .op (R18)
   * - R22
     - Weak-inversion lower devices leave node A no room when hot. At ff, 85 C, 1.5 uA, the
       room for XA is -176 mV with W50 L1.5 x7.
     - high
     - Moderate-inversion lower stacks of minimum-length segments. XA held at 0.17 to 0.20 V
       at ff_hot, so the VQN level's errors must shrink to fit.
     - row headroom at every corner; make crossings
     - met: headroom 17.4 mV at worst (ff_hot); XA and XB at 0.188 V at ff_hot, 0.149 V at
       ss_cold, 0.17 to 0.18 V at tt and sf_hot (headroom bench, extracted front)
   * - R23
     - Moderate-inversion W5 L10 pairs need a VSG of at least 0.47 V for gm1/gm2 within 0.3 %
       at ff, 85 C, while the tail allows at most 0.48 V at ss, 85 C, 1.08 V.
     - high
     - Weak-inversion pairs (about W100 L10), where gm hardly depends on VDS.
     - row gain at vcm 0, every corner
     - met: gain at common mode 0 within 19.978 to 20.036 V/V at every corner
   * - R24
     - With weak-inversion lower devices, their mismatch reaches the input at about 2.9 mV
       sigma against about 0.95 mV allowed.
     - high
     - Weak-inversion pairs over lower stacks of about 400 um2, and larger upper devices.
     - row offset at every corner
     - offset sigma 0.66 to 0.78 mV over the corners with the contributors listed above the table; met on
       every sample in the running state
   * - R25
     - A part with -3 mV offset at VSENSE -5 mV puts OUT at 0.04 V, where the output stage
       gains about 2. With a first-stage gain of about 470 the gain reads 19.46 V/V.
     - high
     - First-stage gain raised to about 2500 at ff_hot (for example regulated cascodes at B).
     - row gain_mismatch at ff_hot, -5 mV; row aol
     - aol 98.3 dB at ff_hot (first-stage gain with the regulated cascode at B); gain_mismatch at
       ff_hot, -5 mV, 19.858 to 20.095 V/V (met)
   * - R26
     - The gain budget at ff_hot, common mode 0, -5 mV adds to 1.6 % against 1.5 %. The W100
       L10 pairs put a pole near 230 kHz on FB.
     - high
     - Tails of about 1000 um2 each and the first-stage gain of R25 bring it to about 1.0 %.
       The phase margin is checked with the larger pairs.
     - rows gain_mismatch, phase_margin; make crossings
     - phase_margin met (69.4 deg); gain_mismatch met at ff_hot (19.728 V/V), missed at tt
       (19.674 V/V) and sf_hot (19.6999 V/V), pending
   * - R27
     - enpulse at tt, 100 ns EN-low pulse, stopped at 5.045 us. With the kit's SWSOA trace the
       enable latch's nMOS (xctrl.xonq) saw VGS 25.8 V in the failing Newton iterate, then the
       bias switch and the control's other gates 13 to 14 V: the kit's PSP has no voltage
       limiting, and a latch that flips inside one 10 ns step threw Newton off for good.
     - high
     - At the cause, for every transient bench (doc/failures.md, item 23): step guides on every
       edge of EN and TM_OFS in the shared sources, MIM capacitors that slow the latch, the
       Schmitt trigger's output, TDONE, QSET and QSETB to a few ns, hold switches whose gates
       never switch, and steps of at most 10 ns through the set window's end.
     - every transient bench at the four corners (the whole run) and at the nine crossings (make
       crossings); rows enpulse_settling and enpulse_window, six pulses at each corner
     - met: SWSOA on the same deck after the fix, 6 lines at 1.68 V at most against 11745 lines
       and 25.85 V. The clean-clone whole run at 5e00fa1 runs every
       transient bench to its end at the four corners, enpulse_settling 3.7e-5 % at worst and
       enpulse_window 49.3 us at least (ff_hot) over six pulses at each; make crossings runs them
       at all nine crossings (enpulse_window 46.1 us at least, ff_hot_low). Cost: the whole run
       takes 144.3 minutes of user CPU and 23.8 minutes on 8 cores, against 67.6 and 12.0 before
   * - R28
     - With EN low and the IREF sink off the amplifier drew 7.9 uA at tt and 15.2 uA at ff_hot:
       nothing held GP in the level generator, so XMP1 fed XPR and XMUP passed it into VQP.
     - high
     - XGPS holds GP at VDD while ON is low; single-drive cells in the control and W 0.3 um set
       switches take leakage down (doc/failures.md, item 34).
     - row shutdown_current (bench shutdown, a transient from the shutdown .op, at most 0.1 uA)
       at every corner
     - missed at ff_hot, pending (shutdown_current) after three attempts: 17 nA at tt, 11 at ss_cold, 150 at ff_hot and 45 at sf_hot (whole run at 5e00fa1);
       0.120 and 0.150 uA at the crossings ff_hot_low and ff_hot_slow_rc (make crossings)
   * - R29
     - At enable (tt, 20 mV) OUT falls to 0 V, then rises to 0.79 V before it settles at 0.60 V;
       a comparator on OUT would read a false overcurrent.
     - medium
     - Stated, not changed: the datasheet gives the lowest and highest OUT during enable at
       each corner beside the enable curve, and tells a user to blank a comparator until OUT
       has settled. OUT is not held nearer its final value.
     - rows enable_out_min and enable_out_max (bench enable, reported); make datasheet
     - stated in the datasheet beside the enable curve: lowest OUT -1.2 mV (tt) to 0.146 V
       (sf_hot), highest 0.722 V (ff_hot) to 0.824 V (ss_cold) in the whole run at 5e00fa1; -0.025
       to 0.849 V at the crossings (make crossings)
   * - R30
     - gain_mismatch stayed at 19.667 V/V at tt, 0.3 V, while the larger stacks that met it
       (doc/failures.md, item 22, attempt 3) waited on R27.
     - high
     - Not adopted: with R27 closed, the larger stacks' 881 extracted devices and the short steps
       that their start-up and the control's edges need put the transient benches alone at about
       200 minutes of CPU, the whole run's budget (doc/failures.md, item 22).
     - row gain_mismatch at tt, ff_hot and sf_hot
     - missed, pending (gain_mismatch) at its three attempts: 19.660 V/V at tt, common mode 0 (whole run at 5e00fa1);
       phase margin 69.5 deg, headroom 19.2 mV and offset 2.80 mV (|mean| + 3 sigma) met with the
       stacks as drawn
   * - R31
     - The start-up hints picked a process, not a temperature or a supply: at ss_cold_high and
       sf_cold gain and enable had no figure, and an .op with both test pins high failed at
       sf_hot.
     - high
     - Hints by process, temperature and supply for the running, shutdown and unpowered states,
       following the test pins, fitted exactly through the settle bench's listings at every
       corner and crossing in both views (doc/failures.md, item 35).
     - make crossings with every DC bench and every transient bench; bench modes (rows
       mode_normal, mode_offset, mode_tail, mode_both) at every corner; make nodeset; tests in
       test_nodeset.py
     - met: make crossings of 2026-12-26 gives every row a value at all nine crossings (gain
       19.927 to 20.059 V/V, headroom 6.2 mV at worst, ff_hot_low) with no stepping note in any
       log; bench modes at the crossings gives OUT - REF -2.84 to 4.47 mV and ITEST 0.986 to
       0.996 uA; the pending rows dc_solve and crossings are gone
