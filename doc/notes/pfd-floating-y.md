# PFD node y floated after a reset with its clock high

The PFD's operating point gave NaN at ff (-40 C) with the detector enabled,
the reference high and the divider low, and at tt the same point reported a
singular matrix (scratch operating-point runs of the PFD leaf in every input
state). In a transient with the reference stopped high after a reset, node y
of the up flip-flop charged by leakage to 0.26 V within 10 ns at ss and to
0.35 V within 430 ns at tt. Each run then stopped with a time step too small,
as the flip-flop neared a false set (scratch 2 us runs of the PFD leaf).

Cause: a reset clears y while the clock is still high. The precharge path
is then off through the clock and the keeper through qb, so y has no path
to either rail until the clock falls.

Fix: a two-device hold of 1-fin, 160 nm NMOS from y to vss, gated by qb and
by the clock, in each flip-flop. In the same stopped-reference runs y now
stays below 1 mV for 2 us at ss, tt and ff. Both pulses grow by about 2 ps,
and up minus down at -20, 0 and +20 ps of phase moves by less than 0.2 ps
(scratch pulse-width runs at tt, ss and ff).

The operating point with en high is still not unique, because the detector
holds its state. Start every deck with en low, as the loop and pump benches
do. At ff the pump bench also needs rshunt=1e10 for its operating point.
