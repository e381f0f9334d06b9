# Force switch leaked from vx when idle

With force_en low, the first buffer left its output node floating behind
the open switch. At ss the output PMOS leakage pulled that node to 0.65 V,
and the open switch then drew 40 nA from vx (scratch .op run of the leaf at
ss with vx held at 0.35 V), which loads the integrating capacitor in lock.

Cause: an open 20-fin transmission gate passes the full off current of
whichever half sees a gate-source voltage near zero.

Fix: the buffer output is clamped to vss when idle, so the PMOS half of the
switch is held off by vdd less vx on its gate. Only the NMOS half sees zero
gate drive, and it was cut to 4 fins at 40 nm, which it needs only at V_lo.
The leakage from vx is now 2.8 nA at ss, 79 pA at tt and 47 pA at ff.
