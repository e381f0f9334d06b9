# CPU room in the loop bench

The loop bench took 130.94 of the 187.5 CPU minutes of the CI run of commit
229c708, and four more benches and a jitter budget will add about 20. This
note records where the bench spends its CPU time, what was tried to cut it,
and what was kept. Every run named here used the 229c708 netlists, with the
ring leaf whose netlist has the md5 sum d78b9903c22c870e3e37474189936f3a
(build/netlist/ring.spice of that commit in its own clone), and the model
bench of that commit for the loop's parameters.

## Where the time goes

CPU minutes of the loop bench in the CI run of 229c708, by run:

| Run | tt | ss | ff |
|---|---|---|---|
| base run (87.6 to 88.2 ns) | 12.15 | 9.95 | 13.23 |
| twin B (same length) | 12.08 | 10.41 | 13.30 |
| twin A (45.7 to 46.9 ns) | 6.54 | 5.33 | 8.01 |
| settling run (758 to 794 ns) | 7.66 | 7.71 | 9.08 |
| align run (8 ns) and start_nominal | 1.04 | 1.31 | 1.46 |
| two bias runs of 600 ns | 0.84 | 0.79 | 0.81 |
| model bench's loop mode, then the model's step | 2.96 | 2.92 | 3.36 |
| whole bench | 43.27 | 38.42 | 49.25 |

In a whole deck nearly all the time goes into the FinFET model. A profile
of 2 ns of the tt base deck (`perf record` on ngspice) put 83% of the
samples in bsimcmg.osdi and the libm calls it makes, and 5% in the matrix
factor and solve. The deck holds about 500 FinFETs, and every Newton
iteration evaluates all of them, so the CPU time follows the number of
iterations. The same deck's `rusage` showed 3.7 iterations a time point and
27% of the time points rejected, every one of them by the truncation error
(itl4 = 30 changed nothing), so the time step is set by the ring's and the
divider's edges, not by the largest step.

## Slices

Each slice is the first 15 ns of a CI deck of 229c708 with one setting
changed, run with `rusage all` in pairs on the shared machine. The CPU
seconds of two runs of the same deck differ by up to 5% with the load, so
the iteration count is the better measure. The ring's frequency is read
from 4 to 15 ns against the slice with the CI setting.

Whole deck (base run), tt, CI setting 21035 iterations and 143.8 CPU seconds:

| Setting (gear, chgtol 1e-16, vntol 1e-5, abstol 1e-10 unless named) | Iterations | CPU seconds | Ring |
|---|---|---|---|
| KLU in place of the default solver (Sparse) | 20999 | 138.6 | -18 ppm |
| only the measured nodes saved | 21035 | 148.6 | 0 |
| itl4 = 30 | 21035 | 150.6 | 0 |
| largest step 5 ps | 20622 | 150.0 | -149 ppm |
| largest step 4 ps | 20436 | 142.4 | +556 ppm |
| largest step 8 ps | 21946 | 156.0 | +2008 ppm |
| xtrtol 8 | 20022 | 140.8 | -279 ppm |
| reltol 2e-3, xtrtol 3.5 | 22074 | 150.8 | +724 ppm |
| KLU, 4 ps, xtrtol 8 | 19489 | 130.5 | +632 ppm |
| KLU, 4 ps, xtrtol 9 | 18713 | 123.0 | +666 ppm |
| KLU, 4 ps, xtrtol 9, vntol 1e-4 (or abstol 1e-9) | 18400 (18237) | 120.1 (119.6) | +659 (+678) ppm |
| KLU, 4 ps, xtrtol 12 | 17010 | 115.8 | +823 ppm |
| KLU, 4.5 ps, xtrtol 10 | 17819 | 128.8 | +146 ppm |
| KLU, 3 ps, xtrtol 10 (xtrtol 12) | 19392 (19055) | 129.8 (133.8) | +1821 (+1807) ppm |

At ff the CI setting took 24721 iterations, KLU with 4 ps and xtrtol 8 or 9
took 22322 and 21677, and KLU with 4.5 ps and xtrtol 10 stopped at 0.17 ns
with a time step too small. At ss the CI setting took 17124 iterations, KLU
with 4 ps and xtrtol 8 took 15898, and KLU with 4.5 ps and xtrtol 10 took
14400.

Note that the ring's frequency moves by up to 0.2% with the largest step,
and not steadily: 3, 4, 4.5, 5, 6.25 and 8 ps give +1821, +556, +146, -149,
0 and +2008 ppm. The align run measures the ring with the setting of the
base run and the twins, so the offset itself is corrected, but the ring's
gain moves with it (below).

Settling deck, tt, first 150 ns, CI setting (largest step 40 ps, xtrtol 2)
34035 iterations and 106.6 CPU seconds:

| Setting | Iterations | CPU seconds | Largest move against the CI setting |
|---|---|---|---|
| largest step 80 ps | 31272 | 95.3 | vc 8.8 uV, vx 1.2 uV, ring edges 0.10 ps |
| largest step 120 ps | 30818 | 98.2 | vc 5.1 uV, ring edges 0.16 ps; stopped at 31 ns at ff |
| xtrtol 3 | 30852 | 96.6 | vx 28.8 uV, ring edges 0.92 ps |
| KLU | 33932 | 107.0 | vc 2.6 uV |

At ff the same 150 ns took 37298 iterations with the CI setting and 34593
with the largest step at 80 ps (113.3 and 107.4 CPU seconds).

## Whole bench with KLU, 4 ps and xtrtol 9

`signoff sim signoff/sinter_tile.toml loop --corner tt --out
/tmp/cpu_runs/tt`, in a clone of 229c708 with the settling deck's largest
step at 80 ps, one bias run, and KLU, 4 ps and xtrtol 9 in the whole decks.
Against the CI run of 229c708:

| Figure | CI run | This run |
|---|---|---|
| freq_error_ppm | 4.49 | 3.44 |
| step_error_phase_pct | 5.37 | 4.67 |
| step_error_vx_pct | 5.19 | 5.17 |
| twin A less the base run | +20.5 to +3.4 ps | +20.2 to +3.4 ps, 0.3 ps at most from the CI run |
| twin B less the base run | peak +272.0 ps, 1.729 mV | up to 3.2 ps and 4 uV from the CI run |
| divider counts of the base run and the twins | as commanded | the same counts |
| accepted time points of the base run | 24304 | 26240 |

The phase comparison moved by 0.7 percentage points, more than the 0.5
allowed for a change that should not move the answer, so this setting was
not kept. The twin B phase answer grew by about 1.2% at its end, which is
what the model gives for about 1% more loop gain: the ring's gain moves
with the largest step as its frequency does. The CPU minutes of this run
(46.48 in all) are not comparable with the CI run, because it ran while the
machine carried a load of 7 to 8 and a settling run took 35% more CPU time a
Newton iteration than in the slices.

## What was kept

- The settling deck's largest step is 80 ps. The slices at tt and ff
  saved 8.1% and 7.3% of the iterations. In the bench runs the settling
  run kept 84 to 87% of its time points.
- The whole decks use KLU. It factors the matrix in about two thirds of the
  time of the default solver with the same time points, 3.6% of the CPU
  time of the tt slice.
- The bias leaf runs once a netlist. The transistor runs take its state
  from the last period of the settling run's bias run, at the moment whose
  next reference edge is as far off as their own first edge. The bias is
  still drifting by about 3 uV a period there, so the state is that close to
  what a run of its own would give.
