# Clock tree leaves over the fanout limit

The first routed layout had six max-fanout violations, all on leaf buffers
of the ref_clk tree (clkbuf_leaf_21_ref_clk drove 23 sinks, five others 21
or 22) against the SDC's set_max_fanout of 20. The tree builder ran with its
default sink clustering, which did not keep to the SDC's limit, and the
flow's design repair leaves clock nets alone.

Fix: CTS_CLUSTER_SIZE = 16 in flow/config.mk, so each leaf cluster starts
well below the limit. The next run had no fanout violation
(max_fanout_violations = 0), with 57 clock buffers in the two trees.

Runs: build/flow/dev (six violations, in the bench's sinter_limits.rpt and
the flow's 6_finish.rpt) and build/flow/run (none), both 2026-12-21.
