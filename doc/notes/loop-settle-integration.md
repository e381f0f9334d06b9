# Settling run stopped with a time step too small

The first settling runs at tt (PFD, pumps, filter and bias on transistors,
behavioural ring and divider, gear with chgtol = 1e-15 as the transistor
decks use) stopped with "Timestep too small" at 238 ns and, in a shorter
run, at 59 ns. They also cost 16 CPU minutes a simulated microsecond, so a
settling run of 750 ns would have overrun its 10 CPU minutes.

Cause: not isolated. The runs hold some 50 time points a nanosecond, most at
the detector's, pumps' and bias leaf's switching and at the behavioural
ring's breakpoints.

Fix: the settling deck uses gear with chgtol = 1e-16, reltol = 2e-3,
vntol = 1e-5, abstol = 1e-10 and trtol = 20, the setting with which the pump
bench measured its currents within 0.01% of the defaults. It ran 350 ns at
9.6 and 758 ns at 9.1 CPU minutes a simulated microsecond without a stop
(scratch runs of the settling deck at tt). Moving the behavioural divider
into the d_cosim logic did not help: it cost the same CPU time and the
Icarus shim reported time reversals whenever ngspice backed up a step.

Note that the trtol = 20 of that setting never acted. In a deck with XSPICE
devices ngspice sets trtol to 1 and logs "Reducing trtol to 1 for xspice 'A'
devices", and only the control variable xtrtol overrides it, so the setting
no longer carries trtol. The xtrtol that the settling deck now sets is in
doc/notes/loop-cpu.md.
