# The modulator took its second stage one cycle early

rtl/mash111.sv registers each stage's residue before the next stage adds
it, so the second stage's carry comes one cycle after the textbook's and
the third stage's two. The output lines the carries up again with delay
registers, but it added c2[n] - c2[n-1] where the alignment needs
c2[n-1] - c2[n-2]. The first stage's error was then not cancelled and
reached the ratio shaped by (1 - z^-1)^2 alone, not (1 - z^-1)^3. The mean
ratio and the range were right, so the logic bench, the transistor loop's
counts and the band-averaged shaping checks all passed.

## Why no row saw it

The model's fractional spur and jitter budget took their ratios from a
Python MASH 1-1-1 in the textbook form, not from the RTL. The transistor
loop decks run the RTL in d_cosim, but they measure count, lock and the
step answer, not noise shaping. The divider check's known opening had
been taken from the RTL itself.

## Fix

- model/modulator.py runs rtl/mash111.sv in Icarus, and the model bench
  drives its spur and jitter cases with that sequence (the warm-up and one
  whole period, with a second period that must repeat the first and a
  period mean that must be exact). The textbook form lives only in the
  tests (tests/mash_textbook.py).
- tests/test_modulator.py holds the RTL to the textbook cycle for cycle,
  three clock edges late, over 19,000 cycles at fraction words 1, 100,
  13107, 32769, 52429 and 65535, and checks that a copy with the second
  stage's carry one cycle early is caught. Before the mend it failed at
  every fraction.
- The second stage's carry register is three bits deep and the output adds
  carry2[1] - carry2[2].

## Figures

Model bench at ff (0.735 V, -40 C), N = 12.8, band 2 and trim 2; the
jitter figures are estimates:

| Modulator sequence | jitter_ps (worst set) | modulator share, three sets | frac_spur_dbc |
|---|---|---|---|
| RTL before the mend (`signoff sim signoff/sinter_tile.toml model --corner ff`, commit a5ed0da, 2026-12-22) | 12.813 (seed 17) | 8.09 to 8.46 ps | -24.27 |
| RTL after the mend (CI run of commit 37a031a, 2026-12-22) | 10.829 (no mismatch) | 4.74 to 4.98 ps | -52.55 |

After the mend, the CI run of commit 37a031a gives jitter_ps 10.532,
10.957 and 10.829 ps and frac_spur_dbc -56.59, -58.44 and -52.55 dBc at
tt, ss and ff. These equal, to the printed digits, what the bench gave
from its textbook copy in the CI run of commit 6d3576c, because the mended
RTL plays that sequence three cycles late.

In the run of 37a031a the transistor loop counted as commanded and locked
at every corner: lock 52.55, 27.57 and 13.20 ppm at tt, ss and ff (38.72,
27.22 and 12.73 in the run of 6d3576c). The agreement row read 4.98, 23.35
and 6.20% (6.59, 22.04 and 6.89%); at ss it is a listed miss, now 5.9%
higher, under the tenth that would have left the mend out. The logic's
layout met its rows (setup slack 0.0014 ns, hold 0.0184 ns). The settling
deck at ff needed a second run with KLU (the note "The settling deck at ff
stopped with a time step too small").
