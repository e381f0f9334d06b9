# Pump servo kept the fast corner from converging

Driving the sink gate line straight from the rail-to-rail servo amplifier
left the pump without an operating point at ff (scratch operating-point runs
of the pump prototype with ideal bias current and held vc).

Cause: the amplifier's output was the only thing setting the gate line, so
the operating point had to find the loop's balance from a poor start.

Fix: the sink gate line is a diode fed with 2 uA from the source gate line,
and the amplifier adds only a correction current to it. The pump leaf then
converged at tt, ss and ff and at the two crossed corners.
