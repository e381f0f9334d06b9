# PFD had no operating point

The first PFD, built from dynamic flip-flops with their data inputs tied
high, gave NaN at the operating point even at tt (scratch operating-point
runs of the PFD leaf in every input state).

Cause: the precharged node y and the output node qb of each flop had no DC
path while the clock held still, so the operating point was undefined.

Fix: five 1-fin keepers per flop give both nodes a defined DC state: a
clocked PMOS holding qb high, an NMOS pair gated by q and y that lets go as
reset starts, and a PMOS holding y high while the flop is set. The PFD then
converged at tt and at both 125 C corners in every input state. This raised
the leaf to 58 devices.
