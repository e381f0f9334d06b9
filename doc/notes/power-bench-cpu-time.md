# Power bench CPU time

The power bench must stay within 1.0 CPU minutes at tt. Its first version
took 1.29: 0.93 for the whole deck of 4.5 ns, 0.12 for a pair of ring levels
to place 4.0 GHz, 0.15 for the band search and 0.06 for the bias leaf's
orbit (`signoff sim signoff/sinter_tile.toml power --corner tt`, schematic,
with other runs on the machine).

The whole deck is the cost. Its operating point needed about 1000 Newton
iterations of gmin stepping (8 to 9 s), and its transient about 7200
iterations for 2055 time points, set by the local truncation error of the
4 GHz ring, divider and output buffer rather than by the largest step:
5 ps and 10 ps largest steps gave the same count (scratch reruns of the
bench's deck). Nodesets on the ring, bias and buffer nodes from the band
search's first run did not help the operating point (1017 iterations).

Changes: chgtol 1e-15 in place of 1e-16 (about 6100 iterations in place of
8200 for the same deck), the window starts at 0.3 ns in place of 0.5 ns, and
the level for 4.0 GHz comes from the band search's first K_VCO/f without the
pair of levels. The bench then took 0.87 to 0.90 CPU minutes at tt in three
runs, with the ring at 4.031 GHz (0.8% fast, from the K_VCO/f of band 4 used
in band 6). The deck fails if the ring runs more than 2% from 4.0 GHz. A
reltol of 2e-3 stopped a ring deck at ff with a time step too small on the
reference pad, so no deck of these benches loosens reltol.
