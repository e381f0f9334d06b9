# Spur and power benches stopped at ss on their first band probe

With the ring of the release the spur bench at ss stopped before it
measured anything: "band 4 does not run above 2.50 GHz and speed up from
V_mid to 50 mV above it: [None, 2.375 GHz]". The power bench stopped the
same way (its floor is 3.08 GHz). The band search's first probe, band 4,
also carried the step to V_mid + 50 mV that gives the first K_VCO/f, and
the bench refused any first probe that did not run above the search's
floor at V_mid.

Cause: the bench, not the ring. At ss band 4 runs at about 2.3 GHz at
V_mid, below the floor of target / 1.3 for N = 13 (3.25 GHz), while the
search itself already takes such a band as "below" and goes up.

Fix: the probes carry the V_mid + 50 mV step until one band runs at V_mid,
and the slope comes from that band; the bench fails only if no band runs
at V_mid or the band found does not speed up. At ss the spur bench then
read -76.36 dBc (CI run of commit 6d3576c). The power bench at ss, which
no row runs, then got past its band search and stopped later, on the
operating point of its whole deck (see "Operating points that went to NaN
with the default solver"). At tt and ff band 4 runs at V_mid, so the slope
comes from it as before.

Runs: `signoff sim signoff/sinter_tile.toml spur --corner ss` (and power)
before and after the change, 2026-12-21, in a copy of the project (not
kept).
