# Loop bench: one twin run in place of two

With the drift, limit, spur and power benches and the jitter budget, CI
came to an estimated 220 CPU minutes against its limit of 200 (bench runs
of this stage on the shared machine). The loop bench was the largest
single item, and its twin A (20 ps more divider lag, 46 ns of the whole
transistor deck, 5.0 to 8.0 CPU minutes a corner) checked what twin B
already shows.

Twin B starts in lock from the same state as the base run, runs every
analog block on transistors for 20 reference cycles with the reference 1%
faster, and counts every divider period. It now carries the checks that
twin A made:
- its divider counts must equal the base run's, every one as commanded;
- its lag less the base run's must be about +40 ps (1% of a period) after
  the first cycle, so the step has the right sign and size;
- that lag must peak before the last three compares and fall back by more
  than 5 ps, which an open loop or a loop of the wrong sign cannot do.

In the CI run of commit 229c708 twin B's answer peaked at +272.0, +266.4
and +277.0 ps (tt, ss, ff) and ended 16 to 22 ps lower, so the check holds
with margin. Its agreement with the model (step_error_pct, on the lag and on
vx) is unchanged. The specification's ten cycles on transistors, started
in lock, with the right count and a correction of the right sign, are the
first ten of twin B's twenty.

The saving is twin A's run, about 19 CPU minutes over the three corners.
