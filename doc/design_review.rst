Apamir: cases of the second design review
==========================================

The second review of the plan raised two cases, found by reading the plan and the
specification. Each is entered here because it held for the plan as written. What the design
does about each, and the run that shows it, is in the project's review table (docs/review.md,
section "Second review of the plan"); the figures below are from the schematic, in the whole
run ``signoff run signoff/apamir.toml`` named there.

Case 1: the gain budget
-----------------------

The plan's terms for gain error (loop gain at the hot corners, the divider's ratio, three
sigma of the tails' and the divider's mismatch) add up to more than the 1.5 % that the gain
row allows (Apamir specification, sections 8 and 12), and the budget leaves out the input
offset. At VSENSE -5 mV, twenty times the offset moves OUT toward the low end of the output
stage, where its loop gain is lowest, and the plan's own row for gain under mismatch drew its
samples at the typical corner only.

Held: the row gain_mismatch now runs at tt, ff_hot and sf_hot, common mode 0 and 0.3 V, and
its figure is each sample's worst point (bench gain, post ``python3 -m apamir.post gain``).
It misses at tt (3 sigma 19.56 V/V, limit 19.7) and stays on the pending list until the budget
is split again with the corners.

Case 2: short EN-low pulses
---------------------------

The plan empties the set timer's capacitor within 50 ns of EN falling. An EN-low pulse
shorter than that still disturbs every quasi-floating node through shutdown, but may leave
charge on the timer, so that no full set window follows.

Held for the plan; handled by the design: the control latch holds the part in shutdown (and
the timer in discharge) from any EN low until the timer reads empty, and only then can a new
window start. The rows enpulse_settling and enpulse_window run EN-low pulses of 5 ns to 2 us at
ss_cold, and are met.
