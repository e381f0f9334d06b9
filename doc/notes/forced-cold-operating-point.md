# Forced-level bench stops at ss and -40 C

At the slow-and-cold crossing (ss process, 0.665 V, -40 C) the forced-level
bench stopped in its first forced run: ngspice found only a NaN operating
point ("initial timepoint: trouble with node ref"), so no figure was printed
(`signoff sim signoff/sinter_tile.toml forced --corner ss --at temp=-40`).

Cause: the deck's options were trap with chgtol 1e-15 and no shunt. With
rshunt = 1e10 the operating point converged, and the run then stopped on the
reference pad (50 ohm into 10 fF) at 2.5 ns, the time-step trap already met
in the ring decks, until chgtol came down to 1e-16.

Fix: the bias and forced decks use chgtol = 1e-16 and rshunt = 1e10. The same
crossing then gives level_error_mv = 0.961, sink_error_mv = 0.654 and
step_mv = 132.09, and the tt corner is unchanged within 0.002 mV
(0.409, 0.050 and 117.03 against 0.408, 0.052 and 117.03 in the last CI run).
The shunt adds about 35 pA a node at 0.35 V, against microamperes in every
branch of the deck.
