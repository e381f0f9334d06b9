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

## Attempts 2 and 3: less offset, more supply take-back, a denser stack

The worst case at every process was a target calibrated at -40 C and
0.735 V and moved to 125 C and 0.665 V, where heat and the low supply both
slow the ring. At ss band 7 at 0.5 V ran 1.7% faster at 0.735 V than at
0.665 V (-40 C) and 4.3% slower at 125 C than at -40 C (0.665 V), and the
two added up to 5.9%.

Candidates were screened with a DC sweep of the control path (isum at 0.2,
0.35 and 0.5 V at the four extremes, ring stages left out). The drift
bench's readings of the first cut, scaled by each candidate's change of the
head current to the 0.7 power (the ring's frequency against its current),
went through the bench's own calibration and room code. Two changes stood
out, and both were then measured:

- Rsupply at two thirds of its share (50 kOhm at the first cut's scale).
  The offset then falls more as vdd rises, which cancels the ring's own
  supply part. The offset is also smaller, so the VIC carries more of isum
  and every band tunes wider, which leaves more room at calibration.
- The offset stack at 1.2 times the first cut's current density. Its
  gate-source drops then fall less as the part heats, so the offset falls
  less and the ring runs faster hot, which the upper bands need.

Attempt 2 made both changes on the control path at three times the first
cut's current (see "Jitter over its limit: the ring's control path"). The
drift bench gave room_pct = 6.32, 4.89 and 6.26% at tt, ss and ff (the
screen predicted 6.60, 3.73 and 6.04%). At ss band 7 at 0.5 V then moved by
+0.6% from 0.665 to 0.735 V at -40 C and by -1.9% from -40 to 125 C at
0.665 V, and the room at calibration rose from 5.10 to 7.09%. Every band sat
about 7% lower, which cost jitter at tt.

Attempt 3, the leaf as left, runs the path 10% stronger with a head device
10% larger, which puts the bands back near the first cut's. Its wide
devices were then split into units for matching, and the offset's feed grew
four times with Rcomp at 5.3 kOhm in place of 5.09 (see "Ring: wide control
devices split into units for matching").

| Drift bench, schematic | tt | ss | ff |
|---|---|---|---|
| First cut: room_pct | 1.38 | -1.19 | 1.37 |
| Attempt 2: room_pct | 6.32 | 4.89 | 6.26 |
| Attempt 3, before the split: room_pct | 6.43 | 3.63 | 5.92 |
| Attempt 3, as left: room_pct, 0.7% off for the interpolation | 5.46 | 4.91 | 5.91 |
| As left: least room at calibration | 9.05 | 7.48 | 8.76 |
| As left: largest drift (band 0 at 0.2 V) | 7.95 | 6.14 | 8.92 |

The balance has moved past the middle at the low end. Band 0 at 0.2 V now
runs 3.7% slower at 0.735 V than at 0.665 V and about 4% faster hot at tt,
because the supply take-back is a fixed current that weighs more where isum
is small, so the largest drift is there. The worst cases are at ss a target
at 3.63 GHz in band 6, calibrated at 125 C and 0.735 V and moved to 0.665 V,
and at tt one at 2.055 GHz in band 1, calibrated at 125 C and 0.735 V and
moved to -40 C. band_low_hot at ff is 1.777 GHz and band_high_cold at ss
4.647 GHz.

The bench interpolates the drift of the middle bands between the end
bands. A run with every band measured at ss on the leaf as left
(`drift.py --every-band`, 3.6 CPU minutes) found the interpolation off by
0.779% at most, more than the 0.7% that the bench took off the room, so
BAND_BOUND_PCT is now 0.8%. That run's room with every band measured, less
its own 0.779%, was 4.70% (worst case 2.145 GHz in band 3, calibrated at
125 C and 0.735 V and moved to -40 C), against 4.91% from the interpolation
less 0.7%.

Runs: drift bench, schematic, `signoff sim` into /tmp/ring19/runs (r1_*,
r2_*) and /tmp/ring19/final2, and the every-band run of 2026-12-21 at ss on
the leaf as left, not kept.
