# Planted circuit fault for the model bench

The first planted fault drew the pump's auxiliary source at a quarter of
the main source in place of three quarters. At tt it moved phase_margin to
41.6 degrees, but in the CI run of 2026-12-21 the model bench stopped at ss
under that fault: the pump measurement found a current that had not settled
in its window (halves of -40.43 and -40.56 uA). A bench that stops is no
catch, so the fault check failed.

A slip in C1 moves the loop's zero without touching the pump measurement,
so the fault is now C1 drawn at a fraction of 16 pF. At half (8 pF) the
loop still met phase_margin, with 50.01 degrees at tt and 50.93 at ss
(`signoff sim signoff/sinter_tile.toml model` in a patched scratch copy),
so the planted fault draws C1 at a quarter (4 pF,
tests/faults/filter_c1_quarter.patch).
