# Flow bench takes too much CPU time

The flow bench was to cost about 6 CPU minutes a run. The stock flow on the
control logic (about 5,900 cells with the clock tree, hold buffers and
repair, 714 um2 of cells in a core of 1262 um2 on a 39.8 um square die)
costs about 40.

| Part | CPU minutes |
|---|---|
| synthesis, floorplan, placement, clock tree | 3.2 |
| global route (pin access about 3.7 of it) | 4.9 |
| detailed route, iterations 0 to 3 | 30.1 |
| fill, GDS, extraction, final report, the bench's own timing | 1.3 |

Figures from the logs of `build/venv/bin/python flow/run.py` (build/flow/run,
2026-12-21), 4 threads, with other simulations sharing the 8 cores. The
bench printed cpu_min = 40.03 and wall_min = 14.78.

The first run (build/flow/dev) cost 49.9 CPU minutes. Cuts made since:

- The detailed router reuses the access points of global routing
  (`-no_pin_access`), which saved its own pin access of 4.0 CPU minutes.
  On the same global route its first pass ended with the same 1006
  violations as with its own pin access.
- Placement is no longer timing- or routability-driven (about 1 CPU minute),
  and the stage reports are skipped.

Tried without gain: a core at 35% with a placement density of 0.45 (its
first router pass took 13.9 CPU minutes against 11.8), ABC's area script
(more cells), and one thread (pin access took 3.9 CPU minutes either way).
Pin access with `-min_access_points 1` took 2.4 against 3.9 CPU minutes, but
the flow gives global routing no such option. The detailed router's first
two passes reroute every net and take about 11 to 12 CPU minutes each, so
the bench cannot reach 6 CPU minutes with this flow and this RTL.

In CI the bench runs once and again under its planted fault. In the CI
run of the release's first commit the bench cost 35.29 CPU minutes (16.4
minutes of wall time), and its fault, which then capped the router at its
first pass, about 14 (14.21 in a `signoff sim` run of the patched copy).
The fault is now a core too small for detailed placement, which stops the
flow before routing and costs 2.3 CPU minutes. One more try gave nothing:
the flow on one thread took 7.8 CPU minutes for the router's first pass
against 7.3 on four, and 2.5 for global routing against 2.4.
