# A limiter slip cannot fail the limit margin

A planted fault was first written against the limiter: a patch that drew
the ring's clamp device (Nclamp) with 50 fins in place of 5, so the clamp
no longer limits the converter's current. It raises band 7's limited top by 14 to 38%,
but limit_margin still passes at every corner, because the divider counts
far above anything the ring can reach.

| Corner | band 7 top, design | band 7 top, fault | divider counted every period at (1.6 times the fault's top) |
|---|---|---|---|
| tt | 5.740 GHz | 7.078 GHz | 11.325 GHz |
| ss | 4.490 GHz | 5.127 GHz | 8.204 GHz |
| ff | 7.354 GHz | 10.134 GHz | 16.214 GHz |

Figures from `signoff sim signoff/sinter_tile.toml limit --corner X` on the
project and on a patched scratch copy (schematic). In scratch runs at tt
without the limit bench, the ring in band 7 with vctrl at vdd ran at 5.70
GHz, 7.04 GHz with the clamp at 50 fins, 6.86 GHz with the clamp's gate on
vdd and 6.78 GHz with a 1-fin ilim diode. The divider counted ratio 5 at 16
GHz in a scratch run at tt. With the converter's current unlimited the
ring's top is set by the converter's degeneration and headroom, so a slip
that weakens or removes the clamp leaves the top far below a divider that
counts every period at 1.6 times it. The bench then prints its lower bound
of 60% under the fault as without it.

The limiter still matters for the loop: it bounds the overshoot after a
frequency change, which sets the divider domain's timing (design review,
DR-11). A limiter slip shows as a rise of f(vdd)/f(0.5 V), which the ring
bench prints as limit in every band but holds to no row.

The planted circuit fault fault_circuit was therefore aimed at the pump
bench instead (tests/faults/pump_aux_source_units.patch, the auxiliary
source drawn with the main source's 2000 units, caught by pump_net), and
the limiter patch was not kept.
