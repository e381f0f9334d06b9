# Planted circuit fault for the model bench

The first planted fault drew the pump's auxiliary source at a quarter of
the main source in place of three quarters. At tt it moved phase_margin to
41.6 degrees, but in the CI run of 2026-12-21 the model bench stopped at ss
under that fault: the pump measurement found a current that had not settled
in its window (halves of -40.43 and -40.56 uA). A bench that stops is no
catch, so the fault check failed.

A slip in C1 moves the loop's zero without touching the pump measurement,
so the fault is now C1 drawn at a fraction of 16 pF. Each figure below is
from `signoff sim signoff/sinter_tile.toml model --corner X` in a patched
scratch copy (model on the fitted schematic blocks).

| C1 | phase_margin tt | ss | ff |
|---|---|---|---|
| 16 pF (the design) | 59.24 | 54.40 | 57.95 |
| 8 pF | 50.01 | 50.93 | 42.72 |
| 4 pF (tests/faults/filter_c1_quarter.patch) | 33.81 | 37.39 | 25.90 |

At half of C1 the row still held at tt and ss, so the planted fault draws
C1 at a quarter, which fails the row at every corner with the bench running
through.
