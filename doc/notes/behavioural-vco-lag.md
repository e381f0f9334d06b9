# Behavioural oscillator ran ahead of its control

The behavioural loop's oscillator (an XSPICE d_osc) produced edges that led
the exact integral of its control by about 40 ps. It also produced no edges
at all in a transient started with uic.

Cause: d_osc samples its control once per half cycle, at the start, and sets
its state in the analog call at time zero, which uic skips.

Fix: an RC of 1/(8 f_centre) on the control moves the sample to the middle of
each half cycle, and the deck starts from the operating point with .ic. With a
10 ps maximum step the closed-loop edges then stay within 0.13 ps of the exact
integral (scratch comparison runs of the behavioural oscillator). An ideal
delay line was tried first and stalled the simulator whenever the time step
exceeded its delay.
