# Planted circuit fault on the pump bench

The second planted circuit fault, fault_circuit, draws the auxiliary pump's
source with the main source's 2000 units in place of 1500, a line copied
from the main source with its multiplier left unchanged
(tests/faults/pump_aux_source_units.patch, applied to a scratch copy). The
auxiliary up current then equals the main up current, so the net current
of an up event falls to about zero against its nominal 0.25 I_CPM.

The pump bench catches it at every corner through pump_net:

| Corner | pump_net, project | pump_net, fault | pump_each, fault |
|---|---|---|---|
| tt | 18.42% | 111.96% | 43.10% |
| ss | 20.97% | 109.17% | 37.89% |
| ff | 27.87% | 116.37% | 54.89% |

Fault figures from `signoff sim signoff/sinter_tile.toml pump --corner X` on
a patched scratch copy (schematic, 32 seeds); project figures from the CI
run of commit 229c708.

The limiter was the first aim, but no limiter slip can fail limit_margin,
because the divider counts far above any top the unclamped ring reaches
(doc/notes/limit-limiter-fault.md).
