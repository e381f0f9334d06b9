# Level buffer ringing at V_lo

With a 1.2 pF Miller capacitor the buffer's closed-loop response peaked by
2.4 to 3.5 dB at V_lo against 1.5 to 1.6 dB at V_mid (scratch AC runs of the leaf
at tt, ss and ff).

Cause: the buffer senses vx beyond the force switch, so the switch's
on-resistance with C1 is a pole inside the loop. At V_lo the PMOS half of
the switch has only about 0.22 V of gate drive and the pole falls lowest.

Fix: a 5 pF Miller capacitor with an 8 kOhm zero resistor. The loop gain
now crosses at 6.8 to 35 MHz with at least 82 degrees of phase margin at
V_lo, V_mid and V_hi, and at V_mid with the 62 uA load (scratch loop-gain
runs with the loop broken at the vx input, tt, ss and ff). The zero leaves a
slow tail of about 50 ns at ss, which the forced-level bench waits out.

The buffer was later widened to three copies of its input stage, with Ccomp
at 15 pF and Rzero at 4 kOhm: see "Level buffer offset too large for the
sink row" for its margins.
