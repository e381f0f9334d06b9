# Spur bench stopped where the gain trim runs out

At ss with rscale and cscale at 0.8 the spur bench stopped without a figure.
Band 3 holds 3.25 GHz at 0.400 V with K_VCO/f 0.866 per volt, and with
R1 at 2.40 kOhm and the nominal I_CPM the gain I_CPM R1 K_VCO/f is 0.0831.
That lies at 8.25 on the trim codes, more than half a step past code 7, and
the bench's trim rule had no code to give.

Cause: the trim's range. The loop sequencer takes an end code for a gain up
to half a step past it. Beyond that it sets cal_failed, keeps its last good
trim and leaves the loop open at V_mid. The model bench at the same
crossing runs that logic on the measured pump (37.89 uA at code 3) and
ring. Every target that calibrated took trim 7, and four failed: 4.0 GHz
without mismatch, and 3.2, 3.55 and 4.0 GHz on seed 7. On seed 7 at
4.0 GHz the count rose from 4248 to 4597 counts, a gain of 0.082, at 8.35
on the codes. The loop rows miss there as well (bw_low 2.60 MHz, bw_high
6.03 MHz, model_calibration 4, and no settle figure because no DVFS step
could run). Phase margin holds at 55.09 degrees.

Fix in the bench: beyond the reach it takes the nearer end code, says so in
its log and prints trim_place and trim_clamped = 1 beside the spur. At the
crossing the spur is -63.51 dBc at trim 7. The trim's reach at this
crossing is not mended, because it belongs to the calibration target and
the trim law, not to the spur bench. Note that the bench's rule, on the
nominal I_CPM and K_VCO/f at the locked level, is harsher than the logic's
count: without mismatch the model placed 3.2 GHz in band 3 at trim 7.

Runs: `signoff sim signoff/sinter_tile.toml spur --corner ss --at rscale=0.8
--at cscale=0.8`, and the same for the model bench, schematic and model,
2026-12-21.
