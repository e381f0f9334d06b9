# Whole deck with seed 17 found no operating point at ss

The loop bench at ss stopped in its align run, before the transient began:
gmin stepping, source stepping and the transient operating point all failed,
with every node of the top at NaN (`signoff sim signoff/sinter_tile.toml
loop --corner ss`, seed 17, the highest net current). Cut to 2 ns, the same
deck failed in the same way with the earlier integration settings (gear,
chgtol = 1e-15, xtrtol 1) and with rshunt = 1e9, so the new settings are not
the cause. It also failed with the ring leaf left without draws, and
without mismatch the same deck converged by source stepping.

Cause: not isolated. The operating point of the whole deck was already
marginal (doc/notes/loop-operating-point.md), and seed 17's threshold draws
tip it over at 125 C and 0.665 V.

Fix: before a seeded align run, the bench runs the same deck on the
corner's netlist without mismatch for 1 ps and turns the initial transient
solution in its log into .nodeset lines, which every seeded whole deck then
carries. From that start the seeded deck converged at once (scratch run of
the failed align deck at ss, 0.5 ns). The extra run cost 0.31 to 0.40
CPU minutes at ss. The seeded decks now carry draws only in the bias, pfd
and pump leaves (doc/notes/loop-ring-mismatch.md), and keep this start.
