# Pump single currents missed their limit at ff with high passives

At ff with rscale and cscale at 1.2 the worst single current was 22.72%
from its nominal, against 20%: the auxiliary up current of seed 20 at
vc = 0.2 V. Seed 20 at 0.35 V (20.89%) and seed 29's auxiliary down current
at 0.2 V (20.63%) missed too. The ff corner itself reads 18.94%.

Cause: icp, which the pump only mirrors. It rose from 10.574 uA at ff to
10.935 uA at the crossing (+3.41%), every current with it, while each
seed's mismatch stayed put (seed 20: +9.23% and +9.15%). The bias leaf
makes icp from V_mid across RREF in parallel with the switched CS, whose
conductance is least near a passive scale of 0.9, so it sits 0.2% high at
0.8 and 3.5% high at 1.2. At the crossing icp is 9.35% above 10 uA, 5% of
it from V_mid following the 0.735 V supply.

Fix: none in the pump. Seed 20's own pump share (5.6%) would have to fall
to about 3.3%. Its parts are NREF 1.96%, replica 1.56%, auxiliary sink
1.18%, gate diodes 0.59% and legs 0.43%. NREF at four times its units and
length read 21.96% in a scratch pump bench run at the crossing, with seed
12 now close behind at 21.08%. Four times the units in every group
(sixteen times the gate area at the same currents) would give about 19.5%
by the shares. The rise of 2.8% at 0.2 V is the sources' output
conductance, which the kit models the same at every length, and ss leaves
no headroom for a cascode. An icp branch that does not follow the supply
would put the crossing near 17% and ff near 13%, scaling the measured
currents. Only the icp branch should change, because iring and ilim share
the mirror and take part in the ring's drift balance.

Runs: `signoff sim signoff/sinter_tile.toml pump --corner ff`, with and
without `--at rscale=1.2 --at cscale=1.2`, schematic, same netlists
(2026-12-21); shares from scratch operating points of the pump leaf at the
crossing, ideal 10 uA input, the seed's draws on one group at a time; the
NREF variant as a scratch run of benches/pump.py on an edited netlist.
