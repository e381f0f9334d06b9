# Pump single currents missed their limit at ff

At ff the worst single current was 23.3% from its nominal, against 20%. It was
the auxiliary up current of seed 20 at vc = 0.2 V, -36.98 uA against -30 uA
(pump bench at ff, schematic, and 23.5% with doubled wire loads).

Two parts add up. Without mismatch every current at ff is about 10% high at
0.2 V. Of that, 6.3% is icp (10.6 uA), because V_mid follows the 0.735 V
supply, and the rest is the pump's own gain and its rise towards low vc.
Seed 20 then adds 12%. The table gives its share by device group, from
scratch operating points of the pump leaf alone at ff and 0.2 V with an ideal
10 uA input and the seed's draws on one group at a time. The bias leaf adds
another 3.4% through icp.

| Group | Before | After |
|---|---|---|
| NREF | 1.97% | 1.97% |
| NLEG* and their switches | 0.86% | 0.42% |
| NPDIO, NPDIO0 | 1.18% | 0.59% |
| replica branch (NRP, NRN and switches) | 3.13% (sinks) | 1.55% (sinks) |
| auxiliary sink NSN and its switches | 1.17% | 1.17% |

The trim legs and the source gate diodes now have four times their units and
carry four times the current, with four times the switch width, so vbp and
the unit density stay where they were. The replica branch has four times its
units and carries 160 uA. NREF keeps its 1000 units, because its 10 nA unit
is mirrored by the level buffer in the lpf leaf, and four times NREF at the
same current would need the legs at sixteen times. The legs were then scaled
by 0.99 (NLEG0 6158 units), which puts the main up current at tt and 0.35 V
at 40.10 uA instead of 40.51 uA. The spread over corners and control range
then sits around the nominal, from +8.9% at ff and 0.2 V to -8.8% at ss and
0.5 V. The unit ratios of the trim legs are within 0.02% of the old ones,
and the trim scales were not remeasured here.

The change costs about 180 uA from the supply. It adds roughly 0.1 nF of gate
to ibias (estimated from the gate area) and doubles the gate on vbn, so both
lines settle more slowly after the bias is enabled.

| Corner | each_error_pct | net_error_pct | with doubled wire loads |
|---|---|---|---|
| tt | 9.63 | 18.42 | 9.77, 18.31 |
| ss | 11.88 | 20.97 | 11.78, 20.85 |
| ff | 18.94 | 27.87 | 19.11, 28.07 |

These come from `signoff sim signoff/sinter_tile.toml pump --corner X` on the
schematic after the change. The worst single current is still seed 20's
auxiliary up current at ff and 0.2 V. Its largest remaining shares are the
bias leaf and NREF.
