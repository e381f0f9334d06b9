# Ring gain not flat across a band

With a single degenerated device in the voltage-to-current converter, K_VCO/f
varied by 15 to 20% across each band at tt (scratch tuning runs on the ring
leaf), against a budget of 10%.

Cause: the ring's frequency rises only as about the 0.7 power of its current,
so a current that rises linearly with vctrl gives a frequency whose relative
slope falls toward the top of the band.

Fix: a wide converter device with a 32.5 kOhm source resistor sets the slope,
and a stacked 3-fin branch adds current above about 0.35 V. The ring bench at
tt then gave K_VCO/f of 1.04 to 1.09 per volt at 0.35 V, with the slope at
0.4 to 0.5 V within 7 to 10% of that value.
