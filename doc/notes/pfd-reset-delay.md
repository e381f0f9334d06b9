# PFD reset pulse too long at ss

With 60 nm devices in the reset delay, the up pulse at zero phase error was
80.6 ps at ss, over the 80 ps that the plan allows (scratch runs of the PFD
leaf at ss).

Cause: the delay inverters slow down with the slow devices, low supply and
high temperature together.

Fix: the delay devices are 50 nm long. The pulses then span 41.7 to 74.4 ps
over tt, ss, ff and the two crossed corners.
