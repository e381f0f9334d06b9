Doubled wire loads
==================

No analog block of this IP is drawn on ASAP7, so the layout step is the
wire load: every local net of every leaf carries a capacitor of cwire to
vss, 0.15 fF in the schematic corners. This report gives how the limiter
margin, the band rows and the pump matching move when every wire load
doubles to 0.3 fF, and the load at which each of those rows first fails.
Every figure is from the schematic.

From 0.15 to 0.3 fF
-------------------

Figures at 0.15 fF come from the corner rows and figures at 0.3 fF from the
``*_wire2x`` rows of the same CI run, the CI run of commit 5d6fb89 on a clean clone (2026-12-21).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.15 / 0.3 fF
     - ss, 0.15 / 0.3 fF
     - ff, 0.15 / 0.3 fF
   * - highest band at 0.5 V (GHz)
     - 5.954 / 5.673 (-4.7%)
     - 4.470 / 4.274 (-4.4%)
     - 8.110 / 7.715 (-4.9%)
   * - lowest band at 0.2 V (GHz)
     - 1.295 / 1.290
     - 0.956 / 0.953
     - 1.885 / 1.877
   * - least band overlap
     - 20.89% / 21.75%
     - 15.42% / 16.37%
     - 24.79% / 25.61%
   * - band 7 limited top (GHz)
     - 6.720 / 6.404
     - 4.909 / 4.695
     - 9.139 / 8.678
   * - divider counted every period at (GHz)
     - 10.751 / 10.247
     - 7.855 / 7.512
     - 14.623 / 13.885
   * - limiter margin
     - at least 60% / at least 60%
     - at least 60% / at least 60%
     - at least 60% / at least 60%
   * - pump net error, worst of 32 seeds
     - 18.42% / 18.31%
     - 20.97% / 20.85%
     - 27.87% / 28.07%
   * - each pump's error, worst of 32 seeds
     - 9.63% / 9.77%
     - 11.88% / 11.78%
     - 18.94% / 19.11%

Doubling the wire load slows the ring by 4 to 5% in its top band and by
less than 0.5% in its lowest, which fits the band capacitors dominating the
load in the lower bands. The overlap grows a little. The limited top falls with the ring, and the
divider, whose nets carry the same load, counted every period at 1.6 times
the lower top at every corner, so the limit bench's lower bound of 60%
stands at both loads. The pump's errors move by less than 0.2 percentage
points.

Where the rows first fail
-------------------------

The make target ``make wire-sweep`` (benches/sweeps.py, not in CI) runs the
ring, limit and pump benches at 0.6, 1.2, 2.4 and 4.8 fF at each corner. Its
run of 2026-12-21 (07:27 to 07:50 UTC, the benches of commit 5d6fb89) gave:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - band_high (at least 4.0 GHz)
     - 5.191 GHz at 0.6 fF, 4.500 at 1.2 fF; the bench stopped at 2.4 fF
     - 3.941 GHz at 0.6 fF, first missed there (4.470 at 0.15 fF)
     - 7.014 GHz at 0.6 fF; the bench stopped at 1.2 fF
   * - band_overlap (at least 5%)
     - 23.44% at 0.6 fF, 25.24% at 1.2 fF
     - 18.62% at 0.6 fF, 21.85% at 1.2 fF
     - 26.67% at 0.6 fF
   * - band_low (at most 2.0 GHz)
     - 1.281 GHz at 0.6 fF, 1.264 at 1.2 fF
     - 0.946 GHz at 0.6 fF, 0.935 at 1.2 fF
     - 1.861 GHz at 0.6 fF
   * - limit_margin (at least 10%)
     - 60% (lower bound) to 1.2 fF; at 2.4 fF the divider gave no edge at 6.65 GHz and the bench stopped
     - 60% to 1.2 fF; at 2.4 fF the divider gave no edge and the bench stopped
     - 60% to 1.2 fF, 26.49% at 2.4 fF (divider counted at 7.05 GHz against a top of 5.57 GHz); the bench stopped at 4.8 fF
   * - pump_net, pump_each (at most 40%, 20%)
     - 18.04%, 10.10% at 0.6 fF; the bench stopped at 1.2 fF
     - the bench stopped at 0.6 fF
     - 28.52%, 19.47% at 0.6 fF; 29.50%, **20.24%** at 1.2 fF, pump_each first missed there

"The bench stopped" means that the bench could not measure at that load,
which counts as a failure of its rows. The ring bench sizes its windows
from a probe of band 0, and with heavy loads the upper bands slow more than
band 0, so a window held too few edges. The pump bench requires each
event's current to settle within its window, which heavier loads on the
pump's switch nodes delay. The divider's first cell stopped toggling at
2.4 fF at tt and ss, so the limit bench could not bracket its maximum.

Against an extracted ring
-------------------------

An extracted ring on this kit runs at 0.45 to 0.8 of its bare schematic.
At ss the top band at 0.5 V runs at 4.470 GHz with 0.15 fF, 12% above
4.0 GHz, and at 0.6 fF, four times the schematic's load, it falls to
3.941 GHz. So the top band at ss keeps only 12% of margin, against an
extracted ring that would need 25 to 120% (1/0.8 to 1/0.45). The
range must be widened, or the ring drawn and extracted, before the top band
can be claimed at ss after layout. The limiter margin has room: the divider
counted every period at 1.6 times the highest limited top at every corner
with 0.15 and 0.3 fF, and at ff with 2.4 fF it still counted at 1.26 times.
