# Ring: higher bands drift more with temperature

The drift bench first took the drift of band 3 for every band at the other
extremes, with 0.5% allowed for a band that drifts differently. A run with
every band at every level and extreme at ss (`drift.py --every-band`)
showed that allowance to be wrong: between -40 C, 0.665 V and 125 C,
0.665 V the drift ran from -1.1% in band 0 to -4.2% in band 7 at 0.2 V, and
any band's drift differed from band 3's by up to 2.8%. With every band
measured, the least room at ss came out at -0.51% (3.77 GHz in band 6,
calibrated at -40 C and 0.735 V with vc 0.456 V, locked at 0.505 V at 125 C
and 0.665 V).

The cause is the ring's own delay at fixed current, which grows hot. The
higher bands carry less capacitor load, so the devices' part of the load,
and its temperature change, weighs more there. The offset's temperature
slope was set on band 3.

The bench now runs the end bands at the other extremes and interpolates the
drift by band code, which missed the measured drift by 0.64% at most in the
same run, and subtracts 0.7%. The design is not mended yet. A smaller
Rcomp share of the offset would move the balance towards the upper bands,
where the worst cases lie, at the cost of the lower ones.

Run: drift bench at ss with --every-band, schematic,
/tmp/ring_runs/f2/every/ss (not kept), 8.3 CPU minutes.
