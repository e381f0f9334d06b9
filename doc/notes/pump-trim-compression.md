# Pump trim top code compressed

The top trim code came out 1.3% below its geometric target of 1.551 (scratch
static runs of the pump prototype at vc = 0.35 V).

Cause: the current density of the shared mirror rises with the number of
legs switched in, which moves each leg's operating point.

Fix: the leg sizes are predistorted. Every code is now within 0.1% of
1.116^(k - 3) at tt.
