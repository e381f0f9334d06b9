# Pump servo lost its correction at 0.5 V

A simple differential pair whose drains sat on the sink gate line ran out of
drain headroom with vc near 0.5 V, and the net up current fell 16 to 22%
below 0.25 I_CPM at ss (scratch static runs of the pump prototype).

Cause: with the gate line near its own operating voltage, the pair's output
devices left saturation at the top of the control range.

Fix: a full amplifier with PMOS and NMOS input pairs and mirrored outputs.
The net error at ss and vc = 0.5 V is now -7.6% up and -4.3% down (static
runs of the netlisted pump leaf, ideal 10 uA reference).
