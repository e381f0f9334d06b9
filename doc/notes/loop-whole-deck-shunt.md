# Whole loop deck at ss found no operating point with the ring of the release

In the CI run of the release's first commit the loop bench stopped at ss
before its transistor runs: the 1 ps start of the whole deck without
mismatch (start_nominal), which gives the seeded decks their .nodeset
lines, failed its operating point (gmin stepping, source stepping and the
transient's own start all failed, "time step too small at the initial
time point"). tt and ff ran. The loop and agreement rows at ss were not
measured.

Cause: the divider's TSPC cell has nodes that float at DC (spice/divider.sp
says so), held only by leakage and by rshunt's 1e10 Ohm on every node. At
ss, 125 C, the deck found no operating point with them:

| Deck, at ss, 125 C | rshunt 1e10 | rshunt 1e9 | rshunt 1e8 |
|---|---|---|---|
| start_nominal of the CI run, by hand | failed | solved, after gmin stepping failed | solved |
| the same with .nodeset lines from the 1e8 solution | failed | solved | |
| the divider alone, its input held at vdd (power bench's netlists) | failed | failed | solved |

So a good starting point does not save the 1e10 deck: the shunt itself
has to be larger there.

Fix: the loop bench tries the start with rshunt 1e10 as before. If that
start finds no operating point, it prints so and runs every transistor deck
of that corner (the start, the align run, the base run and its twin) with
rshunt 1e8. 10 nA a volt on each node is below a thousandth of the pump's
40 uA and of the ring's currents. Corners whose start solves keep 1e10, so
their decks are unchanged. tests/test_loop_bench.py checks that the align
run takes the fallback only after the start failed.

Runs: hand runs of copies of the CI run's start_nominal deck at ss and of a
divider-only deck (not kept), and `signoff sim signoff/sinter_tile.toml
loop --corner ss` after the change.
