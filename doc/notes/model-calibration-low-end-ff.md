# Calibration fails at 2.0 GHz at ff

In the model bench at ff, the logic's calibration sets cal_failed for the
2.0 GHz target (N = 8.0) with the no-mismatch pump currents and with both
extreme seeds, so the bench prints cal_failures = 3 and the row
model_calibration is missed. Every other target, 2.46 to 4.0 GHz, calibrates
(`signoff sim signoff/sinter_tile.toml model --corner ff`, model on the
fitted schematic blocks).

Cause: the band search needs the count at V_lo to fall below the target.
At ff V_lo is 0.231 V (the ladder follows the 0.735 V supply), and band 0,
with the bias leaf and its real loads, runs at 1.947 GHz at 0.2 V and about
2.02 GHz at V_lo, so no band brackets 2.0 GHz. The ring bench's band_low row
looks at 0.2 V with ideal 20 uA bias sources and 2 fF loads, where band 0
gives 1.869 GHz at ff, so it passes.

The bench takes bw_min_mhz, bw_max_mhz, pm_min_deg and the spur over the
targets that calibrated, and prints every failed target. A DVFS step runs
only where calibration placed both of its ends, 2.0 and 4.0 GHz, because
no calibrated entry exists elsewhere. At ff no pump set has a calibrated
2.0 GHz entry, so settle_us is not printed there and signoff reports the
row settle at ff as not measured. With the gain target of 0.14 the ff run gives
bw_min_mhz = 3.627, bw_max_mhz = 4.434 and pm_min_deg = 57.95 over the six
targets that calibrated with each pump set.

Fix: not made here. Band 0 must run below 2.0 GHz at V_lo at ff with some
margin, which belongs to the ring's range and drift, or the search must
accept a target that lies between 0.2 V and V_lo in the lowest band.
