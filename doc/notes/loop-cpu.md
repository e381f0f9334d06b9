# CPU time of the loop bench

The loop bench runs at tt, ss and ff, and each corner also pays about 3 CPU
minutes for the block measurements of the model bench's loop mode. To keep
CI within 200 CPU minutes, the bench allows 8 CPU minutes for the settling
run and 30 for the align run, the base run and the twins together, and
prints the CPU minutes of every ngspice run against those budgets.

## Tolerance settings

Every deck of the loop bench holds XSPICE devices (the modulator in d_cosim,
its bridges and, in the settling run, the behavioural ring and divider). In
such a deck ngspice sets trtol to 1 and logs "Reducing trtol to 1 for xspice
'A' devices", so `.options trtol` has no effect. Only the control variable
xtrtol, set before `tran`, overrides it. The settling and whole decks
therefore set it in their control blocks.

The looser the truncation tolerance, the sooner a deck stops with a time
step too small, and the stops came at different corners for different
settings. The table lists scratch runs of the whole deck from the align
state (20 ns at tt, or 12 ns at the corner named). They ran beside other
jobs on a shared machine, so differences of a few percent are noise.

| Setting (gear unless named) | CPU seconds | Result |
|---|---|---|
| chgtol 1e-15, trtol 1 (the earlier setting) | 256 | reference |
| the same with KLU | 243 | |
| chgtol 1e-15, xtrtol 7 | | stopped at 2.2 ns |
| chgtol 1e-16, xtrtol 3 | 258 | |
| chgtol 1e-16, xtrtol 7 | 187 | |
| chgtol 1e-16, xtrtol 7, reltol 2e-3 | | stopped at 0.18 ns |
| chgtol 1e-16, xtrtol 7, largest step 10 ps (4 or 5 ps) | 229 (174, 178) | |
| chgtol 1e-16, xtrtol 7, maxord 3 | 202 | |
| trap, chgtol 1e-16, xtrtol 7 (xtrtol 3) | | stopped at 0.65 ns (207) |
| chgtol 1e-16, xtrtol 7, vntol 1e-5, abstol 1e-10 | 174 | chosen |
| the same at ff, 12 ns | 95 | ran |
| the same with xtrtol 9 or 10 at ff, 12 ns | | stopped at 5.0 and 5.9 ns |
| the same with xtrtol 10 at ss, 12 ns | 133 | ran |

For the settling deck (its own looser setting, reltol 2e-3, vntol 1e-5,
abstol 1e-10), scratch runs of 200 ns gave the following.

| xtrtol | tt | ss | ff |
|---|---|---|---|
| 1 | 149 CPU seconds | | |
| 2 | | | 123 CPU seconds |
| 3 | 110 CPU seconds | 106 CPU seconds | stopped at 62.7 ns |
| 5 | stopped at 90.8 ns | | |

The bench uses xtrtol 7 with chgtol 1e-16, vntol 1e-5 and abstol 1e-10 for
the whole decks, and xtrtol 2 for the settling deck. The ring of the whole
deck runs 0.1 to 0.15% slower with xtrtol 7 than with trtol 1. The align run
measures the ring with the same setting as the base run and the twins, so
that offset is corrected with the rest of the ring's error.

## Cost in accuracy

At tt, the transistor runs were repeated with the new setting on the same
params and settling-run state as a run with the earlier setting (no
mismatch, own ring and pump measurement).

| Figure | trtol 1, chgtol 1e-15 | xtrtol 7 | Largest difference |
|---|---|---|---|
| divider counts, base run, 20 cycles | as commanded | the same counts | none |
| twin A less the base run | +19.5 to +4.3 ps | +19.5 to +5.0 ps | 0.75 ps |
| twin B less the base run, phase | peak +303.5 ps | peak +303.3 ps | 3.1 ps (1.0% of the peak) |
| twin B less the base run, vx | peak 1.354 mV | peak 1.352 mV | 7 uV (0.5% of the peak) |
| step_error_pct, phase and vx | 4.4%, 5.2% | 4.8%, 4.9% | |
| align, twin A, base, twin B (CPU minutes) | 2.75, 10.35, 17.81, 18.17 | 1.11, 6.60, 12.76, 12.47 | |

The align run was 10.5 ns long in the earlier run and 8 ns in the new one.
In all, the align run, the base run and the twins took 32.95 CPU minutes
with the new setting against 49.08 before, still above their 30.

## Bench runs

The loop bench as CI runs it, CPU minutes by run (align, twin A, base, twin
B in parentheses). The whole bench includes the model bench's block
measurements in loop mode.

| Corner | Settling run | Align, base and twins | Whole bench | Run |
|---|---|---|---|---|
| tt (seed 17, band 5, trim 4) | 8.82 | 36.84 (1.40, 7.46, 13.92, 14.07) | 50.07 | `signoff sim signoff/sinter_tile.toml loop --corner tt --out build/signoff/loop_tt` |
| ss (seed 17, band 6, trim 5) | 7.34 | 30.44 (1.18, 6.14, 11.60, 11.52) | 42.09 | `signoff sim signoff/sinter_tile.toml loop --corner ss` |
| ff (seed 17, band 3, trim 3) | 10.55 | 44.36 (1.58, 8.96, 16.75, 17.07) | 59.59 | `signoff sim signoff/sinter_tile.toml loop --corner ff --out build/signoff/loop_ff` |

The budgets are not met. Only the settling run at ss stays within its 8
CPU minutes, and the transistor runs take 30.44 at ss, 36.84 at tt and
44.36 at ff. At tt the same runs took 32.95 in the comparison above (no
mismatch, trim 3), so one setting varies by about 12% with the deck and
the machine's load. Bringing the transistor runs under 30 at ff needs a
third less again, which no tolerance setting tried here gives without
stopping at some corner.
