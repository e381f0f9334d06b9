# CPU room in the loop bench

The loop bench took 130.94 of the 187.5 CPU minutes of the CI run of commit
229c708. This note records where the bench spends its CPU time, what was
tried to cut it, and what was kept. Every run named here used the netlists
of 229c708 in a clone of that commit (its ring netlist has the md5 sum
d78b9903c22c870e3e37474189936f3a, the same leaf as
1ce7aa8501a8c64cedc8bd60a3d384ef in the working tree, which differs only in
its path comment), with the model bench of that commit for the loop's
parameters. Runs marked "replayed" took the settling run and the bias run
from an earlier run of identical decks and ran the rest again.

## Where the time goes

CPU minutes of the loop bench in the CI run of 229c708:

| Run | tt | ss | ff |
|---|---|---|---|
| base run (87.0 to 88.2 ns) | 12.15 | 9.95 | 13.23 |
| twin B (same length) | 12.08 | 10.41 | 13.30 |
| twin A (45.7 to 46.9 ns) | 6.54 | 5.33 | 8.01 |
| settling run (758 to 794 ns) | 7.66 | 7.71 | 9.08 |
| align run (8 ns) and the start without mismatch | 1.04 | 1.31 | 1.46 |
| two bias runs of 600 ns | 0.84 | 0.79 | 0.81 |
| the model bench's loop mode and the rest | 2.96 | 2.92 | 3.36 |
| whole bench | 43.27 | 38.42 | 49.25 |

In a whole deck nearly all the time goes into the FinFET model. A profile
of 2 ns of the tt base deck (`perf record` on ngspice) put about 80% of
the samples in bsimcmg.osdi and the libm calls that it makes, and its
`rusage` put 5% of the time in the matrix factor and solve. Every Newton iteration evaluates all of the
deck's 500 or so FinFETs, so the CPU time follows the number of
iterations. The deck's `rusage` showed 3.7 iterations a time point and 27%
of the time points rejected, all of them by the truncation error (itl4 = 30
changed nothing), so the step is set by the ring's and the divider's edges.

Note that the CPU time of one Newton iteration varied from 3.9 to 6.3 ms
between the whole decks of one bench run, with the machine's load. CPU
minutes of two bench runs differ by more than any setting below, so each
setting is judged by its iterations or time points, and its CPU time is
read in pairs run side by side.

## Slices

Each slice is the first 15 ns of a CI deck of 229c708 with one setting
changed, with `rusage all`, run two at a time. The ring's frequency is read
from 4 to 15 ns against the slice with the CI setting.

Base deck at tt, CI setting 21035 iterations and 143.8 CPU seconds
(gear, chgtol 1e-16, vntol 1e-5, abstol 1e-10, largest step 6.25 ps,
xtrtol 7, unless the row names another):

| Setting | Iterations | CPU seconds | Ring |
|---|---|---|---|
| KLU in place of the default solver | 20999 | 138.6 | -18 ppm |
| only the measured nodes saved | 21035 | 148.6 | 0 |
| itl4 = 30 | 21035 | 150.6 | 0 |
| largest step 5 ps | 20622 | 150.0 | -149 ppm |
| largest step 4 ps | 20436 | 142.4 | +556 ppm |
| largest step 8 ps | 21946 | 156.0 | +2008 ppm |
| xtrtol 8 | 20022 | 140.8 | -279 ppm |
| reltol 2e-3, xtrtol 3.5 | 22074 | 150.8 | +724 ppm |
| KLU, 4 ps, xtrtol 8 | 19489 | 130.5 | +632 ppm |
| KLU, 4 ps, xtrtol 9 | 18713 | 123.0 | +666 ppm |
| KLU, 4 ps, xtrtol 9, vntol 1e-4 (abstol 1e-9) | 18400 (18237) | 120.1 (119.6) | +659 (+678) ppm |
| KLU, 4 ps, xtrtol 12 | 17010 | 115.8 | +823 ppm |
| KLU, 4.5 ps, xtrtol 10 | 17819 | 128.8 | +146 ppm |
| KLU, 3 ps, xtrtol 10 (xtrtol 12) | 19392 (19055) | 129.8 (133.8) | +1821 (+1807) ppm |

At ff the CI setting took 24721 iterations, KLU with 4 ps and xtrtol 8 or 9
took 22322 and 21677, and KLU with 4.5 ps and xtrtol 10 stopped at 0.17 ns
with a time step too small. At ss the CI setting took 17124, KLU with 4 ps
and xtrtol 8 took 15898, and KLU with 4.5 ps and xtrtol 10 took 14400.

The ring's frequency moves by up to 0.2% with the largest step, and not
steadily (3, 4, 4.5, 5, 6.25 and 8 ps give +1821, +556, +146, -149, 0 and
+2008 ppm). The align run measures the ring with the setting of the base
run and the twins, so the offset itself is corrected, but the ring's gain
moves with it.

Settling deck at tt, first 150 ns, CI setting (largest step 40 ps,
xtrtol 2) 34035 iterations and 106.6 CPU seconds:

| Setting | Iterations | CPU seconds | Largest move against the CI setting |
|---|---|---|---|
| largest step 80 ps | 31272 | 95.3 | vc 8.8 uV, vx 1.2 uV, ring edges 0.10 ps |
| largest step 120 ps | 30818 | 98.2 | vc 5.1 uV, ring edges 0.16 ps; stopped at ff |
| xtrtol 3 | 30852 | 96.6 | vx 28.8 uV, ring edges 0.92 ps |
| KLU | 33932 | 107.0 | vc 2.6 uV |

At ff the same 150 ns took 37298 iterations with the CI setting and 34593
with 80 ps (113.3 and 107.4 CPU seconds), and stopped at 31 ns with 120 ps.

## Whole bench runs

Every run is `signoff sim signoff/sinter_tile.toml loop --corner X --out
/tmp/cpu_runs/NAME` in the clone, with the bench of 229c708 (base run, twin
A and twin B), run one or two at a time instead of three. "Kept" is the
settling deck at 80 ps, one bias run and KLU in the whole decks.
Differences are against the CI run of 229c708.

| Run | freq_error_ppm | step_error phase, vx | Twin A, largest move | Twin B phase, vx, largest move | Counts |
|---|---|---|---|---|---|
| CI, tt | 4.49 | 5.37, 5.19 | | | as commanded |
| kept with 4 ps and xtrtol 9, tt (tt) | 3.44 | 4.67, 5.17 | 0.3 ps | 3.2 ps, 4 uV | the same |
| kept, tt, replayed (tt_f1) | 3.44 | 5.67, 5.01 | 0.3 ps | 1.2 ps, 7 uV | the same |
| kept with xtrtol 8, tt, replayed (tt_f2) | 3.44 | 4.99, 5.41 | 0.8 ps | 3.5 ps, 4 uV | the same |
| CI, ss | 25.40 | 18.63, 25.89 | | | as commanded |
| KLU alone, ss, replayed from CI (ss_klu) | 25.40 | 18.44, 25.56 | 0.6 ps | 0.7 ps, 6 uV | the same |
| kept, ss (ss) | 24.18 | 18.26, 25.31 | 0.7 ps | 1.1 ps, 11 uV | the same |
| CI, ff | 10.94 | 5.33, 6.99 | | | as commanded |
| kept, ff (ff) | 11.97 | 5.13, 6.61 | 0.7 ps | 1.0 ps, 13 uV | the same |
| kept with xtrtol 8, ss, replayed (ss_f2) | 24.18 | 18.75, 25.17 | 0.5 ps | 1.3 ps, 13 uV | the same |
| kept with xtrtol 8, ff, replayed (ff_f2) | 11.97 | failed | | | |

KLU alone changes only the rounding, yet it moved twin A by up to 0.6 ps
and the vx comparison by 0.33 percentage points at ss. The align run read
the ring 24 ppm faster, the filter started 30 uV lower, and the twins
followed from that start. Any change in the decks therefore moves the
twins' lags by about half a picosecond and the comparisons by a few tenths
of a point. The 4 ps step with xtrtol 9 moved the phase comparison by 0.7
points at tt, where its twin B phase answer grew by 1.2% at its end, as
about 1% more loop gain would give, so it was not kept.

xtrtol 8 with the 6.25 ps step cut the whole decks' iterations by 8 to 9%
at ss and by 5% at ff against the same runs with xtrtol 7, but at ff the
base run took two time points less than 0.1 fs apart at 39.9 ns, and the bench
failed on them (time must increase), so it was not kept either.

## What was kept

- The settling deck's largest step is 80 ps, for 7 to 8% fewer iterations
  in the slices and 13 to 16% fewer time points in the bench runs (tt
  42978, ss 40430, ff 49619 against 50353, 48229 and 57158). freq_error_ppm
  moved by -1.05, -1.22 and +1.03 ppm.
- The whole decks use KLU, on the same time points (the ss base run 20670
  in both) and with 3.6% less CPU time in the paired tt slices.
- The bias leaf runs once a netlist. The transistor runs take its state
  from the last period of the settling run's bias run, at the moment whose
  next reference edge is as far off as their own first edge. The bias is
  still drifting by about 3 uV a period there. This saves one 600 ns run,
  0.37 to 0.40 CPU minutes, at every corner.

Together they moved step_error_pct by +0.30, -0.58 and -0.38 percentage
points at tt, ss and ff, twin B's lags by 1.2, 1.1 and 1.0 ps at most, and
freq_error_ppm by about 1 ppm. At ss the vx comparison moved by more than
half a point, against 0.33 for KLU alone.

From the CI run's CPU minutes and these iteration counts, the three save
about 2.1 CPU minutes at tt, 1.9 at ss and 2.3 at ff, 6.4 in all, with
twin A in the bench. Without twin A (the bench now runs twin B alone) KLU
acts on less, and the saving is about 5.6. The CPU minutes that the bench
runs printed (ss 33.88, ff 41.87, against 38.42 and 49.25) fell by more
than that, because the machine was less loaded than during CI.

## After the ring was redesigned

The drift-compensated ring came in after the runs above. On it, the
settling deck with an 80 ps largest step stopped at ff with a time step too
small at 178 ns, and at tt its output held two time points that printed
alike, which the edge finder refuses (scratch loop bench runs at tt, ss and
ff). The settling deck went back to 40 ps. KLU in the whole decks and the
one bias run per netlist were kept. With those, the new ring and one twin
in place of two (doc/notes/loop-one-twin.md), the CI run of commit 5d6fb89
took 29.82, 25.97 and 34.71 CPU minutes at tt, ss and ff: settling runs
5.55, 5.55 and 6.20, align, base and twin 21.00, 17.21 and 24.74.

## The bench as it now stands

With twin A gone and the new ring leaf (netlist md5 sum
1f168aebe19fb099e7273269e4db5dce), the bench with these changes ran at tt
(`signoff sim signoff/sinter_tile.toml loop --corner tt --out
/tmp/cpu_runs/main_tt`, in a copy of the working tree with the two runs one
after the other): band 4, trim 3, freq_error_ppm 8.12, step_error_pct 4.70
(phase 4.70, vx 3.46), twin B's counts as commanded, its lag up to
+276.7 ps and back to +258.1 ps. It printed 29.53 CPU minutes in all:
settling run 5.19 for 742 ns, align run, base run and twin B 20.40, the
rest 3.94. No run of this kind exists from before the changes, so these
figures are not compared with anything here.

That run still had the settling deck's 80 ps step. In the CI run of commit
3e35cb9, which carried it too, the ff settling run stopped again with a
time step too small (after 3.06 CPU minutes) while tt and ss passed, so the
step is back at 40 ps, the setting of the CI run of 5d6fb89, which passed
at every corner.
