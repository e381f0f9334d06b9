# Loop decks stopped with a time step too small

With trap integration and ngspice's default charge tolerance (1e-14), the
whole-loop deck at tt stopped within the first nanosecond with "Timestep too
small" or with no message and exit code 1, and the ring measurement deck
(ring, bias, output buffer and divider) stopped the same way or crashed
ngspice with a segmentation fault (scratch runs, seen in the kernel log).

Later runs of the same decks (scratch, tt):

| Deck | Setting | Result |
|---|---|---|
| closed loop, 128 ns | trap, chgtol 1e-15 | stopped at 52.52 ns, twice (also with trtol 15) |
| closed loop, to 60 ns | trap, chgtol 1e-15, xmu 0.45 or 0.40 | stopped at 2.8 ns and 0.66 ns |
| closed loop, 128 ns | trap or gear (trtol 15), chgtol 1e-14 | stopped before 0.2 ns |
| closed loop, 128 ns | gear, chgtol 1e-15 | ran, 930 s CPU |
| ring deck, 27 ns | gear, chgtol 1e-15 | stopped at 1.70 ns, "trouble with node xbias.t" |
| ring deck, 27 ns | trap, chgtol 1e-15 | ran (earlier bench runs) |

Cause: not found. The stops came near reference edges, the logic's ratio
updates, a divider edge, and the bias leaf's switched-capacitor tail node.
Tighter charge tolerances stop less often; chgtol = 1e-16 ran every deck
tried but took about twice the CPU time of 1e-15.

Fix: each deck of the loop bench uses the setting that ran it: gear with
chgtol = 1e-16 for the ring decks, gear with chgtol = 1e-15 for every other
deck. A run that fails fails the bench; a first version that repeated a
failed run with the next setting printed ngspice's message, and signoff
rightly voided the figure for it (CI run of 2026-12-20). The ring's
frequency differed by about 0.1% between trap and gear at the same vc (two
alignment runs), so every correction of the preset comes from runs of the
whole deck with one setting. This is a workaround for a simulator fault
that was not isolated.

The transistor decks of the loop bench have since moved to gear with
chgtol = 1e-16, vntol = 1e-5, abstol = 1e-10 and xtrtol = 7
(doc/notes/loop-cpu.md).
