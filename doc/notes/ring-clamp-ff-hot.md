# Ring: top of the control range compressed at ff, 125 C and 0.665 V

At the ff process, 125 C and 0.665 V the limited top is only 1.05 times the
frequency at 0.5 V, against 1.09 to 1.15 at the three corners, and K_VCO/f
in each band runs from about 1.3 times its value at 0.35 V at 0.2 V down to
0.7 times at 0.5 V. The drift bench at ff first gave room_pct = -0.56%:
a target calibrated at -40 C and 0.735 V near 0.44 V locked at 0.50 V once
moved to 125 C and 0.665 V (largest drift 6.9%, band 6 at 0.5 V).

The clamp was raised by 10% (Nilim 16 fins, Nclamp 11 fins), with the head
device 5% larger so that 3.2 GHz falls near V_mid of band 4 at tt. The
limit at ff, 125 C and 0.665 V stayed at 1.05, so the knee there comes from
headroom of the VIC under isum at the low supply, not from the clamp. With
the bands moved, the ff drift bench gave room_pct = 1.37% (largest drift
8.4%, band 7 at 0.5 V), which passes, but the compression itself is not
fixed. A wider Npsum
would give the VIC more headroom at the cost of a slower isum node.

Runs: ring bench at ff with temp 125 and vdd 0.665, and drift bench at ff,
schematic, /tmp/ring_runs/final and /tmp/ring_runs/f2 (not kept).
