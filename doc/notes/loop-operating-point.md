# Loop deck found no operating point

The first whole transistor deck at tt stopped before its transient began:
gmin stepping, source stepping and the transient operating point all failed
(scratch runs of the loop deck, and of the ring and divider alone).

Cause: two parts of the loop have no single DC state. The ring sits at a
metastable point with its outputs near mid-supply, and the divider's static
latches form loops through the cells that are bistable with the input clock
held. The divider alone with its input held at a rail failed in the same way,
and converged only with its input at mid-supply.

Fix: the loop bench sets the ring's eight stage nodes to one state of its
oscillation with .ic (which also starts the ring at once), and runs with
rshunt = 1e10 ohm, which gives the divider's latch nodes a path to ground
during the operating point. That adds at most 70 pA on a node at 0.7 V, a
quarter of the 280 pA that one off 2-fin nmos_lvt device leaks at 25 C
(scratch .op run). With both, the transient operating point converges.
A start with uic was tried first and left the bias block at a few nA for
60 ns, because it starts only slowly from zero (scratch run of the bias
leaf).
