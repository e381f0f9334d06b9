# Pump bench took too much CPU time

The pump measurement of 33 seeds must cost at most 1.5 CPU minutes at every
corner, because the model bench repeats it. It cost 3.45, 2.87 and 6.95 CPU
minutes at tt, ss and ff (pump bench, schematic, before the change below).

The event runs were most of it, one run a seed with three instances. Timed
apart at ff, such a run spent 5.6 s on its operating point (760 iterations of
gmin stepping) and 5 s on its transient (316 time points). The operating point
needed gmin stepping even with nodesets taken from the seed's own solution,
because BSIM-CMG adds an internal drain node and a thermal node to every
device and the nodesets held only the nets. Each edge of the run (enable,
reference, divider, reset, second divider edge) cost 25 to 40 time points.

The bench now runs two instances a level, one for an up event and one for a
down event, with the detector already enabled and both edges at time zero.
A short enable run of the nominal starts with the detector off, so its
operating point is unique, and turns it on. Every event run then takes
nodesets from the nominal's enabled state, device nodes included, and checks
that both detector outputs start low. At ff a seed's operating point now
needs 7 iterations instead of 760. The event runs use chgtol 1e-15 and KLU.
The window is 0.5 to 0.9 ns after the edge, where the halves of every plateau
agree within 0.2% at every corner. The nominal bias reaches its orbit by
limited Newton steps from its operating point instead of up to 320 reference
periods of settling, and every shooting run covers one period. A seed's event
run now costs about 0.03 CPU minutes, and the 32 of them make up about 80% of
the total.

| Corner | Before | After | Before, doubled wire loads | After, doubled wire loads |
|---|---|---|---|---|
| tt | 3.45 | 1.24 | 3.66 | 1.23 |
| ss | 2.87 | 1.23 | 2.87 | 1.21 |
| ff | 6.95 | 1.27 | 6.78 | 1.23 |

CPU minutes of the whole pump bench from `signoff sim signoff/sinter_tile.toml
pump --corner X`, schematic. The figures after the change include the larger
pump of the note on single currents at ff. On the old pump the new bench moved
every figure by at most 0.25 points (22.86 against 22.63 net at tt, scratch
runs of the new bench at each corner).
