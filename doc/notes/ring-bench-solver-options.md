# Ring bench: looser solver tolerances stop on the reference pad

To cut the ring bench's CPU time, reltol=2e-3 and, apart, trtol=20 were
tried on the ring decks with the bias leaf. Both stopped with "timestep too
small", on node iring (tt and ff, reltol) and on node ref, the reference pad
(ss, trtol), within the first 3 ns. A band 3 deck at tt with reltol=2e-3 that
did finish read within 0.04% of the default.

The decks keep the default tolerances with gear integration and
chgtol=1e-16. The CPU time is cut instead by one deck for every band, windows
sized from a short probe of band 0, and a largest step that holds 50 points
a cycle in the slowest band, with every window checked for 50 points a cycle
afterwards.

Runs: ring bench at tt, ss and ff, schematic, in /tmp/ring_runs/r2_* and
r5_ss (not kept).
