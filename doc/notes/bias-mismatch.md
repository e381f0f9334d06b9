# Bias current set the worst pump mismatch

With 15 mV threshold draws, icp of the 32 seeds spread from -10.2% to +10.8%
of the no-mismatch run, about half of the pump's 20% limit on each current
(pump bench at tt, before the fix). The worst seed reached 19.45% in the
auxiliary up current.

Cause: the bias mirror NPA to NPC had 100 units a side in weak inversion,
about 5% sigma, and the amplifier pair and its load (16 and 4 units) added
about 3% through the regulated level on node a (scratch operating points
of the bias leaf for each seed, draws on one group of devices at a time).

Fix: 1600 units for NPA and NPC, 3200 for NPL and NPR, and 64 for NN1, NN2,
NP3 and NP4. The same operating points now spread from -3.8% to +4.0% (sigma
1.96% against 5.91%). In the pump bench at tt icp now spreads from -3.8% to
+3.9%, and with the cascodes of the output fix the worst single current fell
from 19.45% to 12.96%.
