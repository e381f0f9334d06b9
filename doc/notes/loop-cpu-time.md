# CPU time of the transistor loop (DR-9)

A 20 ns slice of the whole transistor deck at tt (every leaf, the kit
buffers and the modulator in d_cosim, about 430 devices, 5 ps largest
step) took 116 s of CPU with trap integration and chgtol = 1e-15: 5.8 s
a simulated nanosecond, or 97 CPU minutes a simulated microsecond (scratch
run of the loop deck cut at 20 ns, one thread, with four other ngspice runs
on the 8 cores). Gear with chgtol = 1e-15 took 145 s for the same slice.
The whole 128 ns closed loop with gear and chgtol = 1e-15 took 930 s, 7.3 s
a nanosecond, since the detector, pumps and modulator switch from 7.6 ns on.
In the loop bench as it stands, the closed loop of 163 ns took 19.2 CPU
minutes (117 a simulated microsecond), and the whole bench 52.9 CPU minutes
in 37 minutes of wall time, with up to three runs in parallel (bench run of
2026-12-20 with signoff's tt header and netlist).

Settling from a phase error, a fraction step and two windows need 1.5 to
2.7 us simulated (design review, DR-9): 150 to 330 CPU minutes a corner at
these rates, far over the 25 minutes that the architecture allows. The loop
bench therefore uses the split that the architecture describes:

- The closed loop starts near lock. Runs of the whole deck with the
  detector held off, and of the detector and pumps alone, set vc, vx and
  the reference phase (doc/notes/loop-start-phase.md), and the loop runs
  40 ns to settle and two 40 ns windows, which give freq_error_ppm
  (lock_typical) from transistors at tt.
- A second run with 20 ps more phase error, over ten reference cycles and
  in parallel with the first, shows the count and the sign of the loop's
  correction against the first run, which has the same modulator pattern.
- The settling run with a behavioural ring and divider fitted at the corner,
  and the 300 ns fraction step (12.8 to 12.85) on transistors that gives
  step_error_pct, come with the model and are on the pending list.

The figures of each run are printed by the loop bench with its CPU minutes.
