# OpenSTA crash when counting fanout violations

The flow bench's own timing session crashed with signal 11 in
sta::CheckFanouts::check when it called sta::max_fanout_violation_count on
the routed layout (build/flow/dev, 2026-12-21). The flow's final report,
which runs report_check_types before the same count, did not crash, and
neither did a scratch session that reported the limits first.

Fix: flow/report.tcl writes report_check_types -max_slew -max_capacitance
-max_fanout -violators to sinter_limits.rpt before it asks for the three
counts. Every session since has finished. The crash stopped the bench with
a non-zero exit, so it gave no figure.
