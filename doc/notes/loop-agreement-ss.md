# Agreement missed at ss

At ss the loop bench gave step_error_pct = 25.89 (vx; phase 18.63), above
the 20% of the agreement row (`signoff sim signoff/sinter_tile.toml loop
--corner ss`, seed 17, band 6 and trim 5 from the logic's calibration in the
model). The transistor answer to the 1% reference step settles sooner than
the model's: its phase difference levels off near 270 ps against 305 ps,
and vx falls to -0.537 mV against -0.454 mV by the seventh compare and ends
at +1.268 mV against +0.940 mV. Per picosecond of summed phase error over
the first seven compares, vx moved 21% more on transistors.

| Check | Transistors | Model | Source |
|---|---|---|---|
| K_VCO/f at lock | 0.821 per volt | 0.813 per volt | twin B less the base run over 70 to 86 ns (1.12% in frequency for 13.7 mV of vctrl), against the ring table |
| seed 17 main up, aux up at trim 5 over trim 3 | 1.250, 1.251 | 1.242 (trim scale) | pump bench's measure() at ss, 0.35 V, scratch run |
| model with every pump current +10, +15, +20, +25% | | phase 8.9, 4.8, 6.9, 10.9%, vx 17.4, 13.3, 9.9, 6.4% | the model's own reference step on the run's params, scratch |
| model with C1 -15% | | phase 18.9%, vx 16.2% | same |
| model with the auxiliary pump -2% | | phase 18.0%, vx 12.9% | same |
| model with the main pump +5% | | phase 12.3%, vx 15.0% | same |

Cause: not found. The ring's gain and the pump's DC currents agree with the
model to 1%, yet the transistor loop acts as if its pump currents were
about 20% higher. What is left is the charge that each pump event delivers
per picosecond of phase error (the detector's pulse width and the pump's
switching at 125 C and 0.665 V), which no bench measures yet. At tt with
trim 3 and no mismatch the same comparison gave 4.8% and 4.9%
(doc/notes/loop-cpu.md).

Still open. Recorded attempts: the run above, the pump's trim ratio for
seed 17, and the model's sensitivity to each current.

With the drift-compensated ring (band 6, trim 2 at ss) the CI run of
commit 5d6fb89 gives step_error_pct = 18.50% at ss (phase 15.29%, vx
18.50%), within the 20% row. The row is met, but the transistor loop
still answers more strongly than the model at ss, and the cause above was
not found.

With the ring of the release (band 6 and trim 1 at ss) the CI run of commit
43110ad gives step_error_pct = 22.04% at ss (vx; phase 17.05%), 6.59% at tt
and 6.89% at ff, so the row is missed at ss again. The twin's lag rose to
+285.2 ps and came back to +267.0 ps, against the model's +317.5 and
+303.4 ps, and its vx ended at +0.813 mV against +0.634 mV: the same
stronger answer as before.

The ss decks of that run took rshunt 1e8 (doc/notes/loop-whole-deck-shunt.md),
so the shunt was checked as a cause, in copies of that commit:

| Run | step_error_pct | phase | vx |
|---|---|---|---|
| ss, rshunt 1e8 (the CI run) | 22.04% | 17.05% | 22.04% |
| ss, rshunt 1e9 | 22.43% | 17.86% | 22.43% |
| tt, rshunt 1e10 (the CI run) | 6.59% | 4.99% | 6.59% |
| tt, rshunt 1e8 | 5.95% | 4.60% | 5.95% |

The shunt moves the figure by less than a point, so it is not the cause.
The cause is still not found. The next step is the one named above: a bench
that measures the charge of each pump event against the detector's pulse
width at ss, so that the model can carry it.

Runs: `signoff sim signoff/sinter_tile.toml loop --corner ss` (and tt) in
copies of commit 43110ad with the shunt changed, 2026-12-21 (not kept).

With the modulator mended (its second stage's carry one cycle later, the
note "The modulator took its second stage one cycle early"), the CI run of
commit 37a031a gives 23.35% at ss (vx; phase 17.69%), 4.98% at tt and
6.20% at ff. At ss the twin's lag rose to +281.4 ps and came back to
+258.7 ps, against the model's +317.5 and +299.8 ps, and its vx ended at
+0.816 mV against +0.625 mV: the same stronger answer. The ss figure rose
by 1.31 points, 5.9% of itself.
