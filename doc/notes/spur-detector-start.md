# Spur and power decks started with the detector running

The first spur decks started from an operating point with the detector
enabled. The main pump's sink switch node then sat at 0.098 V instead of
the 0.321 V it keeps while pulsing, and the net charge of the first five
reference cycles rose from 38 to 355 aC before it held still (scratch spur
deck at tt, divider 9 ps behind, 12 cycles). The first power deck, built the
same way, found an operating point with the detector's down output held
high: the main pump sank its current through R1, vctrl sat at 0.293 V
against 0.40 V on vx, and the ring ran at 3.58 GHz for the whole 6 ns
(scratch whole deck at tt, force path on the test input at 0.40 V).

Cause: the detector's flip-flops hold their state, so with en high the
operating point is not unique (doc/notes/pfd-floating-y.md).

Fix: both benches hold pfd_en low through its kit buffer at the operating
point and raise it before the first edge (0.5 ns in the spur decks, 0.2 ns
in the power deck). From that start the net charge of the first cycle lay
within 12 aC of the later cycles' and the power deck's vctrl stayed within
2 mV of vx (spur and power benches at tt, commands in their logs).
