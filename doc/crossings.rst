Corner crossings
================

The three corners of the specification pair the slow process with the hot,
low-supply extreme and the fast process with the cold, high-supply one. The
crossings below pair them the other way, and set the passives against the
transistors, so that every block is seen at the combinations that the
corners leave out. Each block's shortest bench runs once at each crossing.
The runs are the make target ``make crossings`` (benches/sweeps.py, not in
CI), on the schematic with the wire load of 0.15 fF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, supply, passives
   * - slow and cold
     - ss, -40 C, 0.665 V, rscale and cscale 1.2
   * - fast and hot at low supply
     - ff, 125 C, 0.665 V, rscale and cscale 0.8
   * - slow with low passives
     - ss, 125 C, 0.665 V, rscale and cscale 0.8
   * - fast with high passives
     - ff, -40 C, 0.735 V, rscale and cscale 1.2

Results
-------

Run of 2026-12-21 (07:27 to 07:42 UTC, with the benches of commit 5d6fb89
less the two mends named below). The pump at fast with high passives and the
spur bench at slow with low passives were run again later that day, as the
findings below describe.

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - slow and cold
     - fast and hot, low supply
     - slow, low passives
     - fast, high passives
   * - ring: f_low, f_high (GHz), overlap
     - 0.966, 4.661, 14.46%
     - 1.861, 7.478, 21.43%
     - 1.628, 6.377, 13.66%
     - 1.023, 5.249, 23.99%
   * - limit: band 7 top, divider counted at (GHz), margin
     - 5.244, 8.390, 60% (lower bound)
     - 7.834, 12.535, 60% (mended bench)
     - 6.660, 10.656, 60%
     - 6.650, 10.641, 60%
   * - limit: band switches, misses
     - 16, 0
     - 16, 0 (mended bench)
     - 16, 0
     - 16, 0
   * - pump: net and each error, worst of 32 seeds
     - 24.98%, 14.55%
     - 20.30%, 10.25%
     - 23.10%, 14.37%
     - 31.86%, **22.72%** (pump_each missed)
   * - forced: level, sink error (mV), step (mV)
     - 0.961, 0.654, 132.09
     - 1.026, 0.412, 93.51
     - 0.385, 0.342, 90.16
     - 0.531, 0.152, 151.44
   * - spur: ref_spur_dbc, band, trim
     - -77.81, 6, 2
     - -65.53, 2, 6
     - -63.51, 3, 7 (trim clamped, see below)
     - -80.30, 5, 0

Findings
--------

- The forced-level bench found no operating point at slow and cold until its
  decks took chgtol = 1e-16 and rshunt = 1e10
  (doc/notes/forced-cold-operating-point.md). The figures above are with the
  mended bench, which CI runs.
- The limit bench stopped at fast and hot with the low supply, because band
  0's window opened before the drift-compensated ring had settled
  (doc/notes/limit-start-window.md). The bench was mended, and the crossing
  was run again with the mended bench (07:43 to 07:55 UTC): band 7's top
  7.834 GHz, every period counted at 12.535 GHz, margin at least 60%, and
  no miss in 16 band switches.
- With the passives at 1.2 on the fast process, pump_each reads 22.72%
  against its 20% limit (net 31.86%, within 40%). The run was repeated at
  10:19 UTC on the netlists of commit 5f981cc (``signoff sim
  signoff/sinter_tile.toml pump --corner ff --at rscale=1.2 --at
  cscale=1.2 --out /tmp/cross22/pump_ffhi_base``, schematic) with the same
  figures, beside the ff corner on the same netlists (18.94% and 27.87%,
  ``--out /tmp/cross22/pump_ff_base``). Three points miss: seed 20's
  auxiliary up current at 0.2 V (22.72%) and 0.35 V (20.89%), and seed
  29's auxiliary down current at 0.2 V (20.63%). The crossing differs from
  the ff corner only through icp, 10.935 against 10.574 uA (+3.41%),
  because the bias leaf's conductance 1/RREF + CS f_ref is least near a
  passive scale of 0.9 and rises 3.5% at 1.2. Each seed's mismatch is the
  same in both runs. No mend fits inside the pump, and the change belongs
  in the bias leaf's icp branch (doc/notes/pump-each-error-high-passives.md).
  The crossing stays listed in signoff/pending
  (crossing_pump_each_ff_high_passives).
- The spur runs above used the spur bench before its ring windows were
  lengthened for the drift-compensated ring (0.4 and 0.2 ns to 1.0 and
  0.5 ns), which moved the tt figure by 0.35 dB. Only slow with low
  passives was run again with it.
- At slow with low passives the spur bench stopped in the first run,
  because its trim rule, on the nominal I_CPM and R1 at 0.8, found no code
  for a K_VCO/f of 0.859 per volt. Where its rule leaves the trim's range,
  the bench now measures at the nearer end code, which the loop sequencer
  takes for a gain up to half a step past it. Beyond that half step the
  sequencer sets cal_failed, and the bench says so in its log and prints
  trim_place and trim_clamped beside the spur. Run again at 10:49 UTC
  (``signoff sim signoff/sinter_tile.toml spur --corner ss --at
  rscale=0.8 --at cscale=0.8 --out /tmp/cross22/spur_sslo2``, schematic):
  band 3 at 0.400 V, K_VCO/f 0.866 per volt, trim_place 8.25, and
  ref_spur -63.51 dBc at the clamped trim 7. The same bench gives the
  corners' figures unchanged (-71.69, -75.88 and -67.20 dBc at tt, ss and
  ff, ``--out /tmp/cross22/spur_tt`` and likewise).
- The model bench at the same crossing (``--out /tmp/cross22/model_sslo``,
  model on block fits at that crossing) runs the logic's calibration on
  the measured pump and ring. Every target that calibrated took trim 7,
  and four failed with cal_failed: 4.0 GHz without mismatch and 3.2, 3.55
  and 4.0 GHz on seed 7. bw_low (2.60 MHz) and bw_high (6.03 MHz) miss,
  phase_margin holds (55.09 degrees), and settle has no figure because no
  DVFS step could run. The gain trim does not reach this crossing
  (doc/notes/spur-trim-beyond-reach.md). It stays listed in
  signoff/pending.
