# Ratio outputs too late for the divider

The divider reads its controls from the first input edge after its output
rises, so the ratio bits must settle within one input period of that edge,
less the 40 ps that the divider's cells need and the 25 ps of ratio_map's
two gate levels. At 4.2 GHz (4.0 GHz and 5% of settling) that leaves 173 ps
after div_clk at the logic's pin.

The first layout constrained the ratio ports a quarter of the divider period
against the mean register clock, which left the clock tree's latency out.
A timing session on that routed layout with the port's own clock found the
ratio at the pin 222 ps after div_clk at the slow corner (118 ps of tree,
63 ps of flop and 40 ps of inverter and output buffer), 95 ps late. The RTL
and the model give the ratio with no delay, so no simulation could see it.

Fix: the ratio register takes its clock from a pin of its own, ratio_clk,
which the top level ties to the same divider output. The flow builds a
two-level tree of 5 sinks there. The ratio ports are constrained against the
port's clock edge, so the latency counts. In the next flow run the ratio
reached the pin after 150.6 ps at the slow corner, 2.4 ps inside the 173 ps
with 20 ps of uncertainty, and the flow's worst setup slack became this
path.

Runs: build/flow/run with a timing session on its 6_final.odb (before), and
`signoff sim signoff/sinter_tile.toml flow --corner tt` (after), extracted
layout, 5% derate.
