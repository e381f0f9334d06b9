# Model bench takes too much CPU time

The model bench must cost at most 4.5 CPU minutes at every corner, pump
measurement included, because CI runs it at three corners, again under the
planted circuit fault, and the loop bench repeats its measurements. It now
meets that at tt and ss and misses it at ff.

| Part | tt | ss | ff |
|---|---|---|---|
| bias leaf | 0.06 | 0.06 | 0.05 |
| ring decks and pump trim | 1.32 | 1.16 | 1.64 |
| divider search | 0.44 | 0.33 | 0.54 |
| pump measurement | 1.38 | 1.22 | 1.35 |
| calibrations (Icarus) | 0.95 | 0.71 | 1.14 |
| DVFS steps (Icarus) | 0.25 | 0.19 | 0.00 |
| spur and the rest of the script | 0.07 | 0.05 | 0.06 |
| total | 4.47 | 3.72 | 4.78 |

CPU minutes from `signoff sim signoff/sinter_tile.toml model --corner X`,
model on the fitted schematic blocks, with the gain target of 0.14. The same
deck costs up to 15% more or less from one run to the next on this shared
machine (the pump measurement read 1.25 to 1.38 in three runs at tt), so
the tt total lies within that spread of the limit. At ff no DVFS step runs, because
the 2.0 GHz target fails calibration (model-calibration-low-end-ff.md). Once
it calibrates, ff will cost about 0.35 more.

Cuts made, each with what it costs in accuracy:

- The bias leaf's slow nodes reach their orbit by Newton steps over one
  reference period, not by 0.4 to 1.2 us of transient. At tt the icp
  current moved from 10.046 to 10.045 uA.
- Each band that the search picks is calibrated once.
- A DVFS step runs 1.8 us and runs again for 4 us only if its error has not
  stayed within 100 ppm for the last 0.5 us.
- The divider takes one trial per ratio at 1.68 times the ring's limited top
  and counts one output period after a start-up period.
- The short bands hold each level for 3.2 periods of a floor taken from
  band 7, which the ring runs first.
- The highest net-current seed runs no DVFS step. In the runs at tt, ss and
  ff before this cut it settled 5 to 21% faster than the lowest seed, which
  gave settle_us at every corner. This saves a third of the DVFS steps.

Cuts that were tried and dropped: a ring time step taken from band 7's
measured top in place of a fixed ceiling moved band frequencies at tt by up
to 0.12% and saved no CPU time (one run at tt). Leaving out 0.15 and 0.25 V
from band 7's staircase lowered K_VCO/f at 0.2 V by 31 to 45%, leaving out
0.35 V moved the readings at 0.4 and 0.5 V by 0.1% for a 6% saving, and
looser reltol, trtol or chgtol, or trap integration, stop the ring decks on
the reference pad.

What is left over 4.5 at ff lies outside the bench's own code. The 33
event runs of the pump measurement cost about 1.06 CPU minutes, and each
calibration in the model costs 3 to 4 CPU seconds of Icarus for about
65 us of simulated time.
