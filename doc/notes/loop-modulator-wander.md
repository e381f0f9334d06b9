# Lock windows at N = 12.8 saw the modulator, not the loop

The settling run's two windows at the end of the run read tens to hundreds
of ppm with the loop in lock. Windows of 40 ns with a free offset for each
place of the modulator's pattern (the first loop's method) could not be
fitted at all, because the counts in the windows did not repeat.

Cause: at N = 12.8 (fraction 52429/65536) the MASH 1-1-1 repeats a pattern of
five ratios only for its first 120 or so divider cycles after reset (13, 13,
13, 11, 14 from cycle 3 to 78, then 14, 10, 16, 10, 14 to cycle 119), and
never again for 40 cycles in the next 20,000. A settling run needs 150 to
250 cycles, so its windows fall where the sequence is irregular. Through the
plan's linear loop (model/linear_loop.py) the ring's own phase then wanders
enough to move a plain fit over 80 ns by up to 140 ppm (35 ppm rms), and over
160 ns by up to 71 ppm (8 ppm rms), with the loop exactly in lock (scratch
runs of vco_wander on the modulator sequence).

Fix: each window is 30 reference cycles, and the run ends where the linear
loop, driven by the run's own divider counts with K_VCO/f 0.85 to 1.15 and
pump current 0.8 to 1.25 of params, moves each window by less than 12 ppm.
The search for that end is limited to 20 cycles, and the bench fails if the
measured counts give 20 ppm or more. At tt the windows ending at reference
edge 188 were moved by at most 9.7 and 5.0 ppm in the linear loop, and read
-3.48 and -3.78 ppm (`signoff sim signoff/sinter_tile.toml loop --corner tt`,
the bench with its own ring run and no mismatch).
