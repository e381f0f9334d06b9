# Ring decks: time step too small with a long largest step

The drift bench at ss stopped in the deck at -40 C and 0.665 V with "time
step too small" on node ref, 0.6 ns into the run, before any reference edge.
The deck's largest step was 10.7 ps, set for 50 points a cycle in band 0 from
the probe. The same deck stopped the same way with trap integration, and ran
with the largest step halved to 5.35 ps, as the probe deck had run with
5.9 ps.

A ring deck that stops with a time step too small now runs once more with
half the largest step, and both runs' CPU time is counted.

Run: drift bench at ss, schematic, /tmp/ring_runs/d1_ss and the copies of
its deck in /tmp/ring_work/trapfix (not kept).
