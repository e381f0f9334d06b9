# Ring: long head mirror too slow for the bench's windows

With Npsum and the head device at twice the minimum length (64 fins and
8 x 136 fins at 80 nm), the ring bench at tt read alternate bands 2 to 3%
apart from the plan, band steps of 1.14 to 1.22 in turn, and K_VCO/f ratios
at the band ends that swapped sign from band to band. The periods inside
each window were still moving by 1 to 2% after a step of vctrl, with a time
constant of about 0.5 ns, so bands read on a falling staircase came out high
and those on a rising one low.

The cause is the gate capacitance on isum, about five times the first
cut's, against the same diode gm. The longer devices had been chosen to halve
the head mirror's supply part (scratch runs, 1.4% over 0.665 to 0.735 V).

The devices are back at 40 nm (32 fins and 8 x 74 fins), and Rsupply
(75 kOhm) takes the mirror's supply part as well. The isum pole is far above
the 3 to 6 MHz loop either way.

Run: ring bench at tt, schematic, /tmp/ring_runs/r5_tt (not kept).
