# Ring deck found no operating point at ss

The loop bench's own ring run (ring with the bias leaf, the output buffer
and the whole divider at N = 12 as its load) stopped at ss before its
transient began: gmin and source stepping failed and ngspice reported
"trouble with node xbias.t" with every node at NaN. Runs without the bias
leaf's .ic lines, with .nodeset in their place, with gmin = 1e-11 and
without rshunt failed the same way (scratch runs of that deck at ss, 2 ns).

Cause: not isolated further. The later divider cells hold latches with no
single DC state (doc/notes/loop-operating-point.md), and at 125 C and
0.665 V rshunt no longer carried the operating point through them.

Fix: the ring's only divider load is the first cell (div23_tspc), as in the
model bench's ring deck, so the later cells are left out of this deck. The
run then went through at ss (loop bench development run, ss).
