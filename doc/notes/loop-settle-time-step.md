# The settling deck at ff stopped with a time step too small

Once the modulator was mended (its second stage's carry one cycle later),
the loop bench's settling run at ff stopped at 741.5 ns of its 794 ns:
"doAnalyses: TRAN: Timestep too small; time = 7.41514e-07, timestep =
5e-23: cause unrecorded". The deck is the behavioural ring and divider
with the PFD, pumps, filter and bias on transistors and the modulator RTL
in d_cosim (method gear, reltol 2e-3, xtrtol 2, largest step 40 ps, the
default solver). tt and ss ran through, and so did ff with the modulator
before the mend.

Cause: not found inside ngspice, which recorded none. The stop came
about 10 ps after a ring edge at 741.504 ns, 3.1 ns after the last
divider edge and 1.4 ns after the last reference edge, with vc, vx and the
ring's control moving smoothly. The mended modulator changes the divider's
counts and so the times of every later edge, which is how the same deck
met the stop where it had not before. The stop is repeatable: a rerun of
the deck stopped at the same time point.

Runs (copies of the CI run's deck, run by hand with ngspice, 2026-12-22,
not kept): the same deck stopped at 741.514 ns again (5.8 CPU minutes);
with a 35 ps largest step it ran to 794 ns (6.0 CPU minutes); with KLU
in place of the default solver it ran to 794 ns (6.1 CPU minutes).

Fix: a settling deck that stops with a time step too small runs once more
with KLU, and the bench prints that it did (benches/loop.py,
settle_deck_run). Any other failure, or a second stop, fails the bench.
The KLU run at ff printed two time points 0.5 fs apart as one time
(2.42159300e-07 s, in the CI run of commit 25131da), which the edge
measurements refuse, so the settling data keep the later of any points
printed at the same time, and the bench prints how many went (one at ff).
KLU changes only the rounding of the solve; the whole decks already use
it. The largest step was not changed, because it moves the ring's
frequency by up to 0.2% (doc/notes/loop-cpu-room.md) and would move every
corner's settling run.
