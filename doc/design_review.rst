Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and read only the requirements and the plan. Each finding below is a case
worked through with numbers, the fix that went into the plan, and the bench
or run that covers it. Where that bench is not built yet, the entry names it
and says so. Every such bench is on the pending list that CI prints.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The up net is the main source minus the auxiliary sink. At ss with
       vc = 0.5 V the PMOS source and its switch share 165 mV, so the source
       falls while the sink rises and the net error is 4 dP + 3 dN. Budgets
       of 12% each allowed 84% net, and 16 units per source gave 50 to 110%
       at the worst seed.
     - high
     - Replica servo: a replica held at a buffered vc sets the sink gate
       line, and the auxiliary pump copies the same gate lines at 0.75.
       Budgets of 10% drift and 25% mismatch net, with units sized from
       gm/I at ss and vc = 0.5 V.
     - pump bench, 32 seeds at 0.2, 0.35 and 0.5 V, up and down events
       apart, drift and mismatch printed apart (built). DR-1's synthetic
       case is a pytest of the bench's own net-error code.
   * - DR-2
     - With the first filter (3.5 kOhm, 10.6 pF, 2.0 pF), passives at 0.8
       or 1.2, gain after trim 0.78 to 1.28 and 40% net error, the phase
       margin fell to 47.4 degrees.
     - high
     - Filter moved to R1 3.0 kOhm, C1 16 pF, C2 1.8 pF, R2 4 kOhm,
       C3 0.8 pF (4.1 MHz, 61 degrees nominal, at least 52.8 degrees over
       the grid). The model uses the worst seed's pump currents.
     - model rows bw_low, bw_high and phase_margin at every corner, with the
       highest and lowest net-current seeds (built).
   * - DR-3
     - At ss with net error of -30 to -40% the slow pole near the zero gave
       1.85 to 2.1 us for a 2.0 to 4.0 GHz step, and a fixed auxiliary delay
       fell after the crossing at tt and long before it at ss.
     - medium
     - Net error held by DR-1. Auxiliary delay derived from the calibration
       counts and stored with each DVFS entry.
     - model row settle, both directions and both band edges (built).
   * - DR-4
     - A 1.33x span over 1.27x bottom steps leaves 4.7% overlap. A search
       at V_mid alone picks bands that need vc of 0.55 to 0.60 V.
     - high
     - Span at least 1.35x, bottom step at most 1.22x. Search at vc = 0.48 V
       for the lowest band that reaches the target, confirm at 0.22 V.
     - ring bench, band by band at every corner. Band-search cases in the
       logic bench on band tables shaped like tt, ss and ff (built).
   * - DR-5
     - A range-extension cell switched in at an arbitrary phase makes one
       period up to 8 input cycles short, so the loop locks about 3000 ppm
       low with a kick every 0.8 us at N = 12.8.
     - high
     - A cell switched out is held in its state just after firing its mod
       output. The divider model tracks each cell's phase.
     - limit bench at every corner: the divider on transistors plays the
       directed steps 7 8 7 16 15 16 7 and three periods of the modulator at
       each of N = 8.1, 12.8 and 15.9 at 1.6 times the ring's highest
       limited top, and counts every output period against its ratio. The
       transistor loop runs check every divider period too, and the model's
       divider tracks each cell's state.
   * - DR-6
     - The modulator moves each divider edge by -2.1 to +2.2 VCO periods, so
       windows bounded by reference rising edges rarely agree 64 times in a
       row and lock is never flagged in fractional mode.
     - high
     - Count windows open and close on the reference's falling edge.
     - logic bench at N = 12.8 and 8.5 (built), and the planted fault
       fault_logic, which moves the windows to the rising edge.
   * - DR-7
     - With trim 4 = 1.0 and linear steps, a part at the edge of the spread
       needed 1.78 and was declared failed.
     - medium
     - Geometric trim 1.116^(k - 3) from 0.72 to 1.55, K_VCO/f held to 0.9
       to 1.1 per volt and bias to 8%. Needs within half a step of an end
       code are clamped.
     - logic bench cases just inside and just beyond each end code (built).
   * - DR-8
     - The modulator alone gives 2.8 ps at tt and up to 5.7 ps at ff, and
       pump mismatch folds its noise into the band (7 to 12 ps at ff).
     - medium
     - Budget redone at 6.5 ps worst, with the replica servo matching up
       and down. The model uses the worst seed's currents.
     - model row jitter at every corner: the budget (model/jitter.py)
       takes each pump set's currents and reset overlap into the modulator's
       noise and prints jitter_ps, the worst set, and jitter_nominal_ps. The
       row was missed on the first cut (about 13 ps at tt, an estimate)
       because of the ring's control-path noise, not the pumps; with the
       control path at about 3.3 times its current it is met (10.53, 10.96
       and 10.83 ps at tt, ss and ff, an estimate) and the 9 ps stretch row
       is not (doc/notes/jitter-ring-control-noise.md).
   * - DR-9
     - A whole transistor loop needs 1.5 to 2.7 us simulated, 35 to 100
       minutes a corner, and the planned fallback compared the model with
       blocks fitted by the same model.
     - medium
     - Time a 20 ns slice first. A split keeps transistor runs for the
       count and sign, with a twin run, and for a 300 ns fraction step.
     - A 20 ns slice took 97 CPU minutes a simulated microsecond at tt
       (doc/notes/loop-cpu-time.md), so the loop bench uses the split: a
       closed loop started near lock for freq_error_ppm and a ten-cycle
       step run against it for the count and sign, each printing its CPU
       minutes. The loop bench now runs the split of R3-6 at every corner:
       a settling run with a fitted behavioural ring and divider, and a
       base run in lock on transistors with a 1% reference-step twin,
       whose first ten of twenty cycles give the count and sign and whose
       whole answer is compared with the model for step_error_pct (a
       separate 20 ps phase twin was dropped to keep CI within its CPU
       limit, doc/notes/loop-one-twin.md).
   * - DR-10
     - A stopped reference leaves lock at 1 and loss_of_lock at 0 while vc
       runs to 0.
     - medium
     - A reference monitor on the divider clock clears lock and sets
       loss_of_lock within four divider cycles.
     - logic bench case with the reference stopped for 2 us (built).
   * - DR-11
     - The divider domain can run at about 1 ns during a retune, not 4 ns,
       so a flow timed at the reference rate passes a design that fails.
     - medium
     - The divider domain is timed at 1 ns, and band and ratio change
       through one handshake.
     - flow bench, with the divider domain timed at 1 ns (built). The model
       asserts that no divider output period is shorter than the 1 ns that
       the flow times (divider_timing, built, checked in every model and
       logic bench run), and that the ring never runs above the divider's
       measured maximum input (built).

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation,
found six more cases. Each was checked with the shortest run that shows it
where the part exists. The rule for a part not built yet is written here and
the case stands on the pending list until that part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix or rule
     - Status
   * - 1
     - A band chosen at one temperature and supply leaves too little room
       in vc for the drift to another. Measured on the ring leaf at tt
       with ideal bias currents: from -40 C and 0.735 V to 125 C and
       0.665 V the ring runs 9 to 11% faster at fixed codes (bands 2 and
       5), so vc moves 100 to 140 mV. The reverse change needs the same
       rise, and a band found with vc near 0.48 V would then need about
       0.6 V.
     - high
     - The band search and the DVFS entries must leave room for that
       drift: either the search places vc within 0.3 to 0.4 V, which needs
       band bottoms no more than 1.10x apart, or the logic searches again
       when vc leaves 0.25 to 0.45 V. The drift budget is then measured on
       transistors with the bias leaf.
     - see R3-3 and R3-4: the drift is cut from 17 to 38% to 6.3 to 8.4%,
       and the drift bench's row ring_room checks the room over every
       calibration and moved temperature and supply (met at every corner,
       see R3-4).
   * - 2
     - V_hi and V_lo made as a current through a resistor follow the
       resistor spread, so the two levels close up at ff and spread past
       the control range at ss.
     - medium
     - The bias leaf draws vhi, vmid and vlo from a ladder of resistor
       ratios, which the passive spread does not move. The logic bench
       must run the band-edge cases at ss and ff as well as tt.
     - fixed in the bias leaf: an operating point of the netlisted bias
       leaf at each corner, its passives scaled, gives V_hi - V_lo of
       0.260 V at tt, 0.246 V at ss and 0.273 V at ff (scratch .op runs,
       schematic), against 0.191 to 0.337 V for levels made by a current
       in a resistor. The logic bench runs the band-edge cases on tables
       shaped like tt, ss and ff.
   * - 3
     - Neither the detector nor the main pump can be turned off, so during
       the calibration counts the detector pumps into the forced node and
       moves each level inward.
     - medium
     - The PFD leaf has an enable that holds up and dn inactive (en low).
       The calibration logic must hold it low while vc is forced and after
       cal_failed. The forced vc is to be measured on transistors with the
       pump, switch and bias connected.
     - fixed in the PFD leaf. The forced-level bench measures vx at each
       level on transistors with the detector held off (see R3-1).
   * - 4
     - A DVFS step small enough to keep every lock window equal (N = 12.8
       to 13.0 in one band) leaves lock set while the clock is 1.6% off.
     - medium
     - Clear lock when a frequency change is accepted, without setting
       loss_of_lock, restart the window count, and make the 64 windows
       last at least 2 us. Add a small-step case to the logic bench.
     - fixed in the lock detector: an accepted change clears lock without
       loss_of_lock, and lock needs 64 windows of eight reference cycles
       (2.05 us). The logic bench runs the 12.8 to 13.0 step.
   * - 5
     - No transistor run switches the band while the ring runs, so a pulse
       made by charge sharing in the band bank, which the divider could
       miss or count twice, goes unseen.
     - medium
     - The limit bench drives the transistor divider from the transistor
       ring, switches between the DVFS band codes both ways at several
       ring phases, and checks every divider period.
     - limit bench at every corner: the transistor ring, fed by the bias
       leaf and loaded by the divider's first cell, switches 7 to 6, 6 to 1,
       1 to 6 and 6 to 7 at four phases of a ring period each, and every
       first-cell period is counted in ring cycles (16 cases, no miss at tt,
       ss and ff in CI).
   * - 6
     - The seed with the highest net pump current is worst for phase margin
       but not for settling, which the lowest net current slows.
     - medium
     - The model runs the highest and the lowest net-current seed at each
       corner and prints the worst of each row separately.
     - fixed: the model bench calibrates and computes each row with the
       nominal pumps and with the highest and the lowest net-current seed
       of the 32, and prints the worst of each.

Third round, after the first loop
---------------------------------

The third round holds the cases raised against the first closed loop (its
leaf netlists, loop deck, lock transient and CPU figures). Each case changed
the plan or the design, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - The force switch was fed by an ideal source on a top-level port, and
       the bias leaf's V_hi, V_mid and V_lo went nowhere, so calibration
       could not run on the IP alone.
     - high
     - The filter leaf holds a level selector (V_lo, V_mid, V_hi or the
       test input vtest), a rail-to-rail buffer biased from the pump's
       ibias line and the force switch, now on vx. The buffer senses vx
       beyond the switch and is powered down with force_en low. The loop
       bench presets vx through vtest and 1 kOhm.
     - forced-level bench at tt, ss and ff (rows forced_level and
       forced_sink). The buffer's offset with mismatch (about 0.85 mV
       sigma in scratch runs) is not yet in a bench.
   * - R3-2
     - With supply-ratio levels the gain count saw K_VCO alone, so R1's
       spread and the pump's own drift passed the trim.
     - high
     - The pump has a cal input that holds the main up source on into vc,
       so the second count sees vc stepped by I_CPM R1 of the loop's own
       pump and resistor. The RTL compares the relative count step with
       0.14 x 1.116^(3 - k) for trim code k.
     - forced-level bench row forced_step (the I_CPM R1 step on
       transistors), the model rows bw_low, bw_high and phase_margin with
       the RTL's calibration run in the model, and the logic bench's trim
       cases.
   * - R3-3
     - At ss, -40 C and 0.735 V the top band falls short of 4.0 GHz, and at
       ff, 125 C and 0.665 V the bottom band stays above 2.0 GHz.
     - high
     - The drift is cut at its cause: the offset is one gate-source
       voltage over a resistor, which falls as the part heats at the rate
       the converter's current rises, and a resistor from vdd cancels the
       supply part (doc/notes/ring-drift-split.md). The bands are a
       thermometer bank 1.18 apart covering 4.3 times at tt.
     - project rows band_low_hot (ff, 125 C, 0.665 V) and band_high_cold
       (ss, -40 C, 0.735 V), which the drift bench measures on its way,
       and model_calibration at ff.
   * - R3-4
     - V_mid follows the supply, so a part calibrated at 0.665 V and then
       heated leaves too little room in vc for the ring's drift.
     - high
     - The drift cut (R3-3). The bands are 1.18 apart, not 1.155, because
       every ring current now rests on a resistor and the ring follows
       1/(R C) over the passive spread (doc/notes/ring-passive-spread.md).
     - drift bench row ring_room at every corner: the calibration's band
       choice at each of the four temperature and supply extremes, then the
       locked vc at every other one. On the first cut it was met at tt and
       ff and missed at ss by 1.2%; with less offset, more supply take-back
       and a denser stack it is met at every corner (about 4.8% at ss with
       0.8% taken off for the interpolation of the middle bands,
       doc/notes/ring-band-drift.md), and the logic bench's heating case
       passes.
   * - R3-5
     - The lock row could not tell an open loop, because the run started
       within 100 ppm and 5 ps of its balance.
     - high
     - The settling run starts at least 1000 ppm and 100 ps from lock and
       must settle both windows inside 100 ppm.
     - loop bench, settling run at every corner (it fails below 1000 ppm or
       100 ps at the start).
   * - R3-6
     - The whole loop settling on transistors needs 74 to 147 CPU minutes a
       corner, past the CI budget.
     - high
     - The split at every corner, tt included, with one base run and one
       twin, whose frequency step also carries the count and sign check
       (doc/notes/loop-one-twin.md). The whole loop at tt is the make
       target loop-whole.
     - loop bench CPU report of every run, and each closing note's CI time.
       In the CI run of commit 5d6fb89 the align, base and twin runs took
       21.0, 17.2 and 24.7 CPU minutes at tt, ss and ff against the 30
       planned, and the whole CI 180.6 CPU minutes.
   * - R3-7
     - A 20-cycle phase comparison cannot see the auxiliary pump or C1.
     - high
     - Compare vx as well as the phase, with the same mismatch seed in the
       model and the transistors. The planted circuit fault that moves a
       model row draws C1 at a quarter of its value
       (doc/notes/fault-circuit-model.md).
     - loop bench row agreement at every corner, and fault_circuit_model
       against phase_margin. With the first cut's ring the row was missed
       at ss (25.89%, doc/notes/loop-agreement-ss.md). With the
       drift-compensated ring the CI run of 5d6fb89 gives 4.53, 18.50 and
       6.03% at tt, ss and ff, so it is met; its cause at ss was not
       found.
   * - R3-8
     - The PFD's operating point gave NaN at -40 C, the filter's DC
       solution was false at ff and cold, and the pump's ibias sat at
       0.234 V at ff and hot, below the bias leaf's compliance.
     - medium
     - The PFD's floating node y has a hold device to vss. The filter's
       nets had no DC path with the switch open (leakage set them), so
       decks start with the switch closed or with .ic, and the rebuilt
       leaf clamps every idle buffer node. The bias leaf's outputs have
       cascodes, so icp no longer follows the pump's input voltage.
     - pump bench at ff (PFD and bias), the filter leaf alone at ff and
       -40 C through the forced-level bench's leaf mode, and the loop bench
       at ss and ff. The crossings (`make crossings`, doc/crossings.rst)
       ran each block's shortest bench at slow and cold, fast and hot at
       the low supply, and with the passives against the transistors; the
       forced-level and limit benches were mended there, and two open
       cases (pump_each at ff with high passives, the spur bench's trim
       rule at ss with low passives) are listed.
   * - R4-1
     - The modulator added its second stage's carry one cycle early, and the
       model's spur and jitter used a textbook copy.
     - medium
     - Carry delayed one cycle; spur and jitter from the RTL's own sequence.
     - tests/test_modulator.py; model bench.
