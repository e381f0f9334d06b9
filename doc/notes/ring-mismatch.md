# Ring speed and range under threshold mismatch

With seed 2's draws in every leaf of the ring bench, band 7 at 0.5 V fell
from 5.954 to 3.593 GHz at tt (band_high, at least 4.0 GHz) and the least
overlap from 20.89% to 3.15% (band_overlap, at least 5%). It gave 3.199 GHz
and 5.36% at ss, and 4.103 GHz and 0.08% at ff. Seed 4 raised band 0 at
0.2 V at ff from 1.885 to 2.345 GHz (band_low, at most 2.0 GHz). Over seeds
1 to 4 the frequencies moved by 13 to 29% standard deviation.

Cause: Npsum (32 fins, m=1), the diode of the head mirror, sets the speed of
every band, and Nclamp (11 fins, m=1), the limiter's output, sets where each
band's top is clamped. Each draws the full 15 mV, because fins do not divide
the draw as m does. Seed 2's draws one at a time at ss, same windows:

| Draws of seed 2 | Band 0 at 0.2 V | Band 7 at 0.5 V | Overlap of bands 6 and 7 |
|---|---|---|---|
| none | 0.957 GHz | 4.453 GHz | 15.58% |
| Npsum alone (+18.7 mV) | 0.741 GHz | 3.704 GHz | 21.16% |
| Nclamp alone (-41.3 mV) | 0.947 GHz | 4.002 GHz | 3.98% |
| Nvic alone (-16.8 mV) | 0.938 GHz | 4.415 GHz | 16.27% |
| the other 182 devices | 0.965 GHz | 4.462 GHz | 13.89% |

Fix: none made here, because the ring leaf is being redesigned. Npsum,
Nclamp and Nvic need arrays of m units, as the pump and the level buffer have.

Runs: `signoff sim signoff/sinter_tile.toml ring --corner tt` (also ss and
ff), schematic, ring netlist md5 1f168aeb, and scratch runs of the seed
windows for the table (not kept).

The fix came with the redesigned ring: every wide device of its control path
is an array of small units (see "Ring: wide control devices split into units
for matching"), and the ring bench meets every band row under seeds 1 to 4.
