# Pump mismatch is worst cold, not at ss

Sized with gm/I taken at ss and vc = 0.5 V as the plan says, 800-unit sources
gave 10.3% worst single current and 27.7% worst net at ff, -40 C (32 fixed
seeds, 15 mV threshold sigma per unit, scratch mismatch runs). The plan's
budgets are 8% and 25%.

Cause: gm/I is highest at -40 C, so the sizing rule taken at the hot corner
undersizes the sources.

Fix: the sources were resized at the cold corner, to 2000 units for the main
pump and 1500 for the auxiliary. The worst seed at ff is now 6.7% single and
17.8% net.
