# Ring: corners further apart once every current rests on a resistor

With the offset moved from iring to a threshold over Rcomp, the first run of
the ring bench gave band 0 at 0.2 V from 0.97 GHz at ss to 2.71 GHz at ff
(1.84 GHz at tt), and band 7 at 0.5 V from 3.96 GHz at ss to 7.63 GHz at ff.
The ss top missed 4.0 GHz and the ff bottom missed 2.0 GHz by far.

The cause is the passive spread. iring comes half from a resistor and half
from a switched capacitor, so it follows neither, and the first cut's ring
ran near 1/C over the corners. The new offset and the VIC both follow 1/R,
so the ring follows 1/(R C), which is 0.69 times tt at ss and 1.56 times at
ff with the passives alone. A current that does not follow the supply can't
come from the bias leaf's reference, which follows V_mid.

The bands were spread to cover it: the thermometer steps are 1.18 apart
(0.2 V band 0 to 0.5 V band 7 is 4.3 times at tt) and the head device is
larger by 8%.

Runs: ring bench at tt, ss and ff, schematic, /tmp/ring_runs/r1_* and r3_*
(not kept).
