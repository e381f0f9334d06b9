# Pump stopped at once with cal on an ideal source

The calibration path first took the gate of NMPS, the main source's series
switch, straight from the new cal port. A pump deck with cal held at 0 V by
an ideal source then stopped within the first picosecond ("time step too
small", trouble with the branch of the source holding vc), at tt and ss,
with gear or trap and charge tolerances down to 1e-16 (scratch switching
runs of the pump leaf). The same deck ran with cal tied to ground, through
100 Ohm, or through a kit buffer.

Cause: not isolated. The old pump stopped in the same way when only the
gate of NMPS was moved onto a port held by an ideal source, so the stop
comes from that gate and not from the added devices.

Fix: NMPS takes its gate from a 4-fin inverter driven by the cal inverter,
so no bench can hold it directly. With cal low the charge of a 100 ps up
pulse is within 0.06% of the old pump at tt and ss (tight-tolerance runs,
reltol 1e-5), and the static currents agree within 0.01%.
