# PFD characteristic kinked at the divider pulse width

The average up-minus-down width against phase error showed a 6 ps step where
the phase error equals the divider's pulse width (scratch phase sweeps of the
PFD leaf at tt).

Cause: a keeper gated by the clock fought the reset whenever fdiv was already
low when reset began.

Fix: that keeper is gated by q and y instead of the clock. The step fell
below 1 ps, and the sweep from -2 to +2 ns is linear with a slope of 1.0014
and a worst residual of 1.4 ps at tt.
