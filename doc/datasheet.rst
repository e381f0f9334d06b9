sinter-tile datasheet
=====================

sinter-tile is a fractional-N clock synthesiser for the clock of one tile of
a many-tile accelerator. It makes any frequency from 2.0 to 4.0 GHz from a
250 MHz reference and settles a step across that whole range within 2 us
when the tile changes voltage and frequency. It runs from its own 0.7 V
rail (within 5% either way) from -40 to 125 C, on ASAP7 low-threshold
FinFETs. Every analog block is a transistor schematic, and the control
logic is synthesisable SystemVerilog. Nothing has been drawn or extracted
yet, so every figure in this document comes from the schematic, the model
or the RTL, and each one says which.

In this document "schematic" means the netlisted xschem leaves with a wire
load of 0.15 fF on every local net, simulated in ngspice with the kit's
BSIM-CMG models. "Model" means the real-number SystemVerilog model of the
pumps, filter, ring and divider around the RTL of the control logic, run in
Icarus Verilog, with its parameters fitted to schematic simulations that
the same bench runs at the same corner.

Design
------

Capacitance multiplier
~~~~~~~~~~~~~~~~~~~~~~

A tri-state phase-frequency detector (PFD) drives two charge pumps into a
third-order passive filter. The main pump (I_CPM, 40 uA at trim code 3)
drives the control node vc. The auxiliary pump runs at 0.75 of that current
(I_CPS, 30 uA) with the opposite sign and drives vx, the top of the
integrating capacitor C1. C1 therefore integrates only the net current,
I_CPM - I_CPS, a quarter of the main current, and behaves like a capacitor
four times its size. The filter holds 18.6 pF in place of the 64 pF that C1
alone would need with one pump.

Both pumps share one bias. A replica branch held at a buffered copy of vc
sets the sink gate line so that the replica's sink equals its source, and
the auxiliary pump copies the same gate lines at 0.75. Both pumps then
follow one drift, and the net current stays near a quarter of the main
source over the control range.

.. list-table:: Filter and pump values (schematic, typical passives)
   :header-rows: 1

   * - Part
     - Value
   * - R1, C1 (integrating path, zero)
     - 3.0 kOhm, 16 pF
   * - C2 (second pole)
     - 1.8 pF
   * - R2, C3 (third pole)
     - 4.0 kOhm, 0.8 pF
   * - I_CPM, I_CPS at trim code 3
     - 40 uA, 30 uA
   * - Trim code k (both pumps together)
     - 1.116^(k - 3), from 0.72 to 1.55

Resistors and capacitors are ideal parts scaled by the corner's passive
spread, 20% either way.

Main pump first
~~~~~~~~~~~~~~~

After every frequency change the logic holds the auxiliary pump off, so the
main pump alone charges the filter. The integral gain is then four times
higher and vc slews at I_CPM/(C1 + C2 + C3) towards its new lock point. A
reference-cycle counter (the auxiliary delay) turns the auxiliary pump on
again before the output crosses its target, and the loop settles from there
with its normal bandwidth. The loop has less phase margin with the main pump
alone, so that state is kept short, and the ring's current limiter clamps
the overshoot.

Ring oscillator, bands and trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator is a four-stage pseudo-differential current-starved ring.
Its voltage-to-current converter (VIC) turns vctrl into the ring's supply
current, adds an offset current and clamps the total, so the ring never
runs faster than the divider can count at that corner. The offset is about
one gate-source voltage over a resistor. It falls as the part heats at the
rate at which the VIC's current rises, and a resistor from vdd takes out
the supply dependence. This compensates most of the ring's drift over
temperature and supply at fixed codes.

Eight bands cover the range. Band code band[2:0] drives a thermometer bank
of seven switched capacitors on the ring's stage nodes, decoded inside the
ring leaf, and neighbouring bands are 1.179 to 1.183 apart at 0.35 V at tt
(ring bench in the CI run of commit 37a031a, schematic). In each band the frequency rises
with vctrl over the control range of 0.2 to 0.5 V. The pump trim trim[2:0] sets the loop gain, which
the gain calibration chooses.

Calibration
~~~~~~~~~~~

Before the loop closes the logic finds the band and trim with the loop
open. The detector is held off and a force switch holds vx at one of three
levels from a resistor ladder in the bias leaf, V_lo, V_mid and V_hi. They
are ratios of the supply, 0.220, 0.350 and 0.480 V at tt (spur bench in
the CI run of commit 37a031a, schematic). A buffered level selector
inside the filter leaf feeds the switch, so calibration runs on the IP
alone. The logic counts the divider output against the reference at each
level to choose the band, and counts twice more at V_mid, once with the
main pump off and once with its up source held on. The second count sees
vc stepped by I_CPM R1 of the loop's own pump and resistor, so the trim it
chooses corrects the pump current, the resistor spread and the ring's gain
together. The section Operating the IP gives the sequence.

Blocks
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Block
     - Kind
     - Function
   * - pfd
     - leaf
     - Tri-state detector with NAND reset and a reset delay, reference
       buffer inside, enable that holds up and dn inactive
   * - pump
     - leaf
     - Main and auxiliary current-steering pumps on one bias with the
       replica servo, 3-bit trim, auxiliary enable and the calibration
       input that holds the main up source on
   * - lpf
     - leaf
     - R1, C1, C2, R2 and C3, the level selector, the level buffer and the
       force switch on vx
   * - ring
     - leaf
     - VIC with offset and limiter, four-stage ring, thermometer band bank
   * - div23_tspc, div23
     - leaf
     - TSPC 2/3 first cell, and three range-extended 2/3 cells
   * - divider
     - SPICE
     - The four cells, ratios 4 to 31 (spice/divider.sp)
   * - bias
     - leaf
     - Pump, ring and limit currents, half from V/R and half from a
       switched capacitor at the reference rate, and the level ladder
   * - outbuf
     - leaf
     - Full-swing output into 20 fF
   * - sinter_tile
     - SPICE
     - Every analog block (spice/sinter_tile.sp)
   * - sinter_ctrl
     - RTL
     - Registers, calibration, auxiliary counter, DVFS, lock detection and
       reference monitor at the reference rate, and the MASH 1-1-1
       modulator with the divider's ratio and band registers on the
       divider output (rtl/sinter_ctrl.sv)

The signal path runs from ref through the PFD to the two pumps, the filter
(vc, vx, then vctrl through R2), the VIC and the ring, and out through the
output buffer to clk_out. The ring also drives the divider, whose output
fdiv closes the loop at the PFD and clocks the logic's divider domain.

Ports
-----

Analog top level
~~~~~~~~~~~~~~~~

The analog top level is the subcircuit sinter_tile in spice/sinter_tile.sp.
Every digital input is a full-swing CMOS level on vdd.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference. The benches drive it from 50 ohm with 20 ps edges.
   * - clk_out
     - out
     - Output clock, full swing into a 20 fF tile load
   * - fdiv
     - out
     - Divider output, the logic's div_clk
   * - r0 to r3, e3, e4
     - in
     - Divider ratio controls, from ratio[4:0] through rtl/ratio_map.sv
   * - band0 to band2
     - in
     - Ring band code
   * - trim0 to trim2
     - in
     - Pump current trim code
   * - pfd_en
     - in
     - High enables the detector. Low holds up and dn inactive.
   * - aux_en
     - in
     - High enables the auxiliary pump
   * - cal
     - in
     - High holds the main pump's up source on into vc (gain calibration)
   * - force_en
     - in
     - High closes the force switch on vx and powers the level buffer
   * - sel0, sel1
     - in
     - Level select ({sel1, sel0}): 00 V_lo, 01 V_mid, 10 V_hi, 11 vtest
   * - vtest
     - in, analog
     - Test level for the force switch, for characterisation
   * - bias_en
     - in
     - High enables the bias leaf. Tie it high, or drive it from the
       tile's power control.
   * - out_en
     - in
     - High enables the output buffer. Low holds clk_out low.
   * - vdd, vss
     - supply
     - 0.7 V within 5% either way

You must meet one timing rule at this boundary. The ratio bits must settle
within one ring period after the rising edge of fdiv, less about 40 ps at
tt, because the first divider cell reads its control on the next ring edge,
and r0 must change only while fdiv is high. The logic's divider domain is
timed separately at a clock of 1 ns, the shortest divider period that a
retune can reach, and the ratio ports leave the logic within 173 ps of the
clock at the ratio_clk pin (Layout of the logic). In the benches each logic output reaches the analog top
through a kit buffer (BUFx2_ASAP7_75t_L).

Control logic
~~~~~~~~~~~~~

The control logic is the module sinter_ctrl in rtl/sinter_ctrl.sv. It has
two clock domains, the reference (ref_clk) and the divider output
(div_clk, with ratio_clk for the ratio register). rst_n is asynchronous and
is synchronised into each domain.

.. list-table::
   :header-rows: 1
   :widths: 20 8 14 58

   * - Port
     - Direction
     - Domain
     - Function
   * - ref_clk
     - in
     - reference
     - The reference, from the same source as ref
   * - div_clk
     - in
     - divider
     - fdiv of the analog top
   * - ratio_clk
     - in
     - divider
     - fdiv of the analog top, on its own pin. It clocks only the ratio
       register, so that its clock tree is short and the ratio settles
       within the divider's budget; tie it to the same fdiv as div_clk
   * - rst_n
     - in
     - none
     - Active-low reset
   * - reg_write, reg_address[3:0], reg_wdata[31:0]
     - in
     - reference
     - Register write, taken on the rising edge of ref_clk
   * - reg_rdata[31:0]
     - out
     - reference
     - Read data of reg_address, combinational
   * - band[2:0], ratio[4:0]
     - out
     - divider
     - Band code and divider ratio, changed together on one divider edge
   * - trim[2:0], pfd_en, aux_en, cal_up, force_en, level_sel[1:0]
     - out
     - reference
     - To trim0 to trim2, pfd_en, aux_en, cal, force_en and sel0, sel1
   * - lock, loss_of_lock
     - out
     - divider
     - Lock flags, driven from the divider domain so that they move with
       the reference stopped
   * - cal_busy, cal_done, cal_failed, ratio_error
     - out
     - reference
     - Calibration and register status

Every output except reg_rdata is a flop output, so no flag glitches.
ratio[4:0] reaches the divider through ratio_map, which gives r0 to r3, e3
and e4.

Registers
---------

Registers are written with reg_write high on a rising edge of ref_clk.
Unused bits read 0, and addresses 5 to 7 read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 9 12 14 10 55

   * - Address
     - Bits
     - Field
     - Reset
     - Meaning
   * - 0
     - 0
     - enable
     - 0
     - Low opens the loop, stops any calibration and clears lock
   * - 0
     - 1
     - start
     - 0
     - Write 1 to start a calibration, or to close the loop with the manual
       codes when manual is set. Reads 0.
   * - 0
     - 2
     - dvfs_go
     - 0
     - Write 1 to apply stored entry dvfs_sel. Reads 0.
   * - 0
     - 4:3
     - dvfs_sel
     - 0
     - Stored entry for dvfs_go
   * - 0
     - 5
     - manual
     - 0
     - Take band and trim from address 2, with no calibration
   * - 1
     - 20:16, 15:0
     - int, frac
     - 12, 52429
     - Ratio int + frac/65536 (12.8, so 3.2 GHz). A write outside 8.0 to
       16.0 is refused and sets ratio_error.
   * - 2
     - 2:0, 6:4
     - band, trim
     - 3, 3
     - Write: the manual codes. Read: the band and trim in use.
   * - 3
     - 7:0
     - aux_delay
     - 0
     - Reference cycles from a frequency change to the auxiliary pump. 0
       uses the delay that the last calibration derived.
   * - 4
     - 0
     - lock
     - 0
     - Read only
   * - 4
     - 1
     - loss_of_lock
     - 0
     - Sticky. Write 1 to clear it.
   * - 4
     - 2, 3, 4
     - cal_busy, cal_done, cal_failed
     - 0
     - Read only
   * - 4
     - 5
     - ratio_error
     - 0
     - Sticky. Write 1 to clear it.
   * - 8 + 2n
     - 20:16, 15:0
     - entry n int, frac
     - 12, 52429
     - Ratio of stored entry n (n from 0 to 3), checked like address 1
   * - 9 + 2n
     - 2:0, 6:4, 15:8
     - entry n band, trim, aux_delay
     - 3, 3, 0
     - Codes of stored entry n. An aux_delay of 0 falls back on address 3.

The lock and loss_of_lock bits of address 4 pass through two flops into
the reference domain, so they follow the output ports by two reference
cycles. The delay that calibration derives cannot be read back. To use it
in a stored entry, leave that entry's aux_delay and address 3 at 0.

Operating the IP
----------------

Start-up and band search
~~~~~~~~~~~~~~~~~~~~~~~~

After reset the loop is open, the auxiliary pump is off, and the divider
domain holds band 3 and a ratio of 16 until the first request. Write the
ratio to address 1, then write 3 to address 0 (enable and start). cal_busy
rises and the logic runs these steps:

1. The detector is held off, the auxiliary pump is off, and the force
   switch holds vx at V_mid. The divider counts at a ratio of 8.
2. The band search counts each trial band for 2048 reference cycles
   (8.2 us), after 256 cycles (1 us) for vx and the ring to settle. It
   starts at band 4 and finds, one bit per count, the highest band that
   runs at or below the target at V_mid. Band 0 is counted apart when the
   search ends there.
3. Of that band and the next one up, the logic takes the band whose count
   lies nearer the target, so that vc locks nearer V_mid, and keeps the
   other as an alternate.
4. The chosen band is confirmed with vx at V_hi, where it must reach the
   target, and at V_lo, where it must stay at or below it. If either count
   fails, the alternate is tried the same way.

Gain calibration and the auxiliary delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vx at V_mid the band is counted with the main pump off and again with
cal high. The relative count step is the loop's proportional gain, and the
logic chooses the trim code k whose target step, 0.14 x 1.116^(3 - k), lies
nearest it. A need within half a step beyond code 0 or 7 is clamped to that
code. Beyond that the calibration fails.

The logic then derives the auxiliary delay from the same counts. It is 28
times the difference between the target count and the count with the pump
off, divided by the count step, in reference cycles (from 1 to 255). That
allows for the main pump moving vc from V_mid to its lock point at an
average detector duty of one half.

Closing the loop and lock
~~~~~~~~~~~~~~~~~~~~~~~~~

Band and ratio go to the divider domain through one handshake and change
together on a divider edge. The force switch then opens, the detector is
enabled and the loop closes on the main pump alone. The auxiliary pump
turns on after the auxiliary delay. cal_busy falls and cal_done rises.

The lock detector compares the divider count with the reference count in
windows of eight reference cycles. The windows are sampled on the falling
reference edge, half a period from the detector's alignment edge, because
the modulator moves every divider edge by up to about two ring periods
around the rising edge. lock rises after 64 equal windows in a row
(2.05 us), and a window that differs while locked clears lock and sets
loss_of_lock.

DVFS
~~~~

Store up to four operating points in the entries at addresses 8 to 15. For
each target, run a calibration, read the band and trim in use from
address 2 and write them into the entry with the ratio. Then write
enable, dvfs_go and the entry number to address 0 (5 + 8 n for entry n).
The logic loads the entry's trim, turns the auxiliary pump off, applies
band and ratio together through the handshake, closes on the main pump
alone and turns the auxiliary pump on after the delay. lock falls without
loss_of_lock and rises again after 64 windows. A DVFS request is also
taken when the loop is open after reset or after a failed calibration.

The delay used is the entry's aux_delay, else address 3, else the last
calibration's derived delay.

Loss of lock and a lost reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A reference monitor in the divider domain sets loss_of_lock and clears
lock when four divider cycles pass with no reference edge. When the
reference returns, a closed loop applies its own settings again as a DVFS
change, and a calibration in progress starts again from its beginning.
loss_of_lock stays set until you write 1 to bit 1 of address 4.

Manual mode
~~~~~~~~~~~

Write the band and trim to address 2, then write 35 to address 0 (enable,
start and manual). The loop closes at once with those codes and the ratio
of address 1, with no calibration. cal_done is not set in manual mode.

A calibration that fails
~~~~~~~~~~~~~~~~~~~~~~~~

If no band brackets the target, if the gain lies beyond the trim's reach,
or if the divider clock does not answer the handshake within 1023
reference cycles, cal_failed rises. The band and trim in use keep their
last good values, the detector stays off and vx stays forced at V_mid, so
the loop stays open. Start a new calibration with start.

Timing of the sequences
~~~~~~~~~~~~~~~~~~~~~~~

These figures come from the logic bench (benches/logic.py) in the CI run of commit 37a031a.
The bench runs the RTL in the model on band tables shaped like the ring
bench's tt, ss and ff curves (tests/cases/band_table_*.txt), so they are
model figures.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Time
   * - start to lock, N = 12.8 and 8.5
     - 67.2 and 67.1 us
   * - DVFS 12.8 to 13.0, into band 5
     - within 100 ppm after 0.98 us, lock again after 2.29 us
   * - DVFS 12.8 to 16, and on to 8
     - within 100 ppm after 0.64 and 0.62 us, lock again after 2.11 and
       2.12 us
   * - reference stopped, to lock low and loss_of_lock high
     - 6 divider cycles after the reference's last edge
   * - reference back, to lock
     - 2.83 us

Performance
-----------

The table gives every row of the specification, and the project's own
rows, at each corner. The corners are tt (0.7 V, 25 C), ss (0.665 V,
125 C, passives +20%) and ff (0.735 V, -40 C, passives -20%). A row that
the specification sets at one corner has figures only there.

.. include:: datasheet_rows.rst
   :start-after: .. rows-begin
   :end-before: .. rows-end

Reading the table
~~~~~~~~~~~~~~~~~

- limit_margin reads 60% when the divider counted every output period with
  its input at 1.6 times the limited top of the fastest band. The limit
  bench does not search higher, so 60% is a lower bound.
- power is the analog blocks simulated on the schematic with the ring near
  4.0 GHz, plus the logic estimated from the synthesised netlist (cell
  counts and stated energies for each flop and toggle), which is not
  simulated. In the CI run of commit 37a031a the analog part was 0.7557 mW
  and the logic estimate 0.4275 mW.
- The loop rows come from the loop bench, which splits the closed loop in
  two parts, as the specification allows. The settling run has a
  behavioural ring and divider fitted at that corner, with the PFD, pumps,
  filter and bias on transistors and the modulator RTL in d_cosim. It
  starts at least 1000 ppm and 100 ps from lock and gives lock and
  lock_typical, the worse of two 30-cycle windows at its end. The
  transistor runs then start in lock from the settling run's state with
  every analog block on transistors, a base run and a twin whose reference
  runs 1% faster for 20 cycles. The twin's divider counts must equal the
  base run's and its extra lag must turn back, or the bench fails.
- agreement compares the twin's answer less the base run's with the
  model's answer to the same step, on the divider lag and on vx, and takes
  the worse. vx integrates only the net pump current, so an error in the
  auxiliary pump or C1 shows in it from the first cycle.
- The model rows take the worst of three pump sets at each corner, no
  mismatch and the highest and lowest net-current seeds of 32, after the
  RTL's own calibration has run in the model on the measured blocks. Each
  seed draws a threshold offset of 15 mV sigma for every device, so an
  instance of m devices in parallel takes 15 mV divided by the square root
  of m; lengths and fin counts are as drawn. The settle row leaves out
  the highest net-current seed, which settles faster than the lowest.
- forced_sink takes the worst of no mismatch and seeds 1 and 2, whose
  threshold draws fall in the filter and bias leaves, so the level
  buffer's offset counts in full. The other forced rows are measured
  without mismatch.
- The ring rows take the worst of no mismatch and seeds 1 to 4, with draws
  in every leaf of the ring bench; the rows with doubled wire loads run
  without mismatch.

Jitter
~~~~~~

The jitter figure is an estimate. ngspice has no periodic noise analysis,
and its devices make no noise in a transient. The model bench therefore
takes the ring's impulse sensitivity from small charge kicks in a
transient and each device's noise from .noise at held points of the
ring's cycle and of the pump's states, turns each source into phase noise
and shapes it with the model's loop at the band and trim that calibration
chose. The modulator's quantization noise comes from the ratio sequence
that the modulator's RTL produces in Icarus; it is a deterministic pattern
and is added in quadrature with the rest. The note Jitter budget
(doc/notes/jitter-budget.md) gives the method and its assumptions.

.. include:: datasheet_rows.rst
   :start-after: .. jitter-begin
   :end-before: .. jitter-end

The ring's control path sets the jitter at every corner. Its noise enters
ahead of the head mirror that copies the VIC's current into the ring, and
nothing suppresses it above the loop bandwidth (Jitter over its limit, the
ring's control path, doc/notes/jitter-ring-control-noise.md).

.. figure:: plots/phase_noise_tt.png
   :width: 90%

   Phase noise by source at 3.2 GHz (N = 12.8), tt. An estimate from
   schematic sensitivities and device noise through the model's loop, from
   the model bench in the CI run of commit 37a031a.

Plots
-----

.. figure:: plots/tuning_tt.png
   :width: 90%

   Ring tuning curves, every band, tt, schematic (ring bench with its bias
   leaf, output buffer and divider cell, the CI run of commit 37a031a).

.. figure:: plots/settling_tt.png
   :width: 80%

   The slowest DVFS step of each direction at tt, in the model. The model
   bench's step runs of the CI run of commit 37a031a were run again by
   doc/plots/plot_settling.py, which checks that each gives the bench's own
   settling time.

.. figure:: plots/lock_transient_tt.png
   :width: 100%

   The loop bench at tt, the CI run of commit 37a031a. The settling run (PFD,
   pumps, filter and bias on transistors, behavioural ring and divider)
   and the answer of the whole transistor deck to a 1% reference step
   against the model's.

Doubled wire loads
------------------

The report Doubled wire loads (doc/wire_loads.rst) gives how the band rows,
the limiter margin and the pump matching move when every wire load doubles
from 0.15 to 0.3 fF, and where each row first fails as the load rises to
4.8 fF. Its runs were made on an earlier ring (benches of commit 5d6fb89,
schematic): doubling slowed the top band by 4 to 5% and the lowest band by
less than 0.5%, the overlap grew a little, the limiter margin stayed at its
lower bound of 60%, and the pump errors moved by less than 0.2 percentage
points. On that sweep the top band first fell below 4.0 GHz at ss with 0.6
fF (3.94 GHz). The rows ending in _wire2x in the table above are the
doubled loads on the ring of this release, from the CI run of commit 37a031a; the sweep to
4.8 fF was not run again on it. An extracted ring on this kit runs at 0.45
to 0.8 of its bare schematic, so the top band at ss cannot be claimed after
layout until the range is widened or the ring is drawn and extracted.

Corner crossings
----------------

The report Corner crossings (doc/crossings.rst) runs each block's shortest
bench once at the combinations that the three corners leave out: slow and
cold, fast and hot at the low supply, and the passives against the
transistors. In its runs (schematic) the forced-level and limit benches had
to be mended first. Two cases stay open. pump_each read 22.72% against 20%
at ff with the passives at 1.2, because the pump current follows the bias
leaf's conductance and V_mid. At ss with the passives at 0.8 the gain trim
runs out: the spur bench then measures at the end code 7 and prints
trim_clamped = 1 (-63.51 dBc), and in the model four targets fail
calibration and the loop bandwidths miss. Both are on the list of open
items.

Layout of the logic
-------------------

The control logic goes through the kit's stock OpenROAD flow by one
script, timed at the slow and fast library corners with a 5% derate, the
reference domain at 4 ns and the divider domain at 1 ns. Layout of the
logic (doc/flow.rst) describes the flow, its settings and its constraints.
The figures come from the extracted layout (OpenRCX) in the CI run of commit 37a031a.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - routing, DRC, antenna, slew, capacitance and fanout violations
     - 0
   * - worst setup slack, slow and fast
     - 0.0014 and 0.0728 ns (the ratio output port)
   * - worst hold slack, slow and fast
     - 0.0469 and 0.0184 ns
   * - cells, and their area
     - 5,858 cells (fill left out), 714.84 um2 on a 39.8 um square die

The flow's own LVS (make lvs) fails as installed and was left out, and the
platform's KLayout DRC deck was not run; the violations figure is the
detailed router's own DRC report.

.. figure:: plots/routed_logic.png
   :width: 60%

   The routed control logic, the CI run of commit 37a031a (M1 to M7 and vias).

Caveats
-------

- The design is pre-layout on predictive models. ASAP7 is a predictive
  kit, and no block has been drawn or extracted. The wire load of 0.15 fF
  on each net stands in for layout, and an extracted ring on this kit runs
  at 0.45 to 0.8 of its bare schematic.
- ASAP7 draws every transistor at one gate length. Several devices in the
  bias, filter buffer, PFD, pump and ring leaves are longer (40 nm to
  5.12 um) for matching, output resistance or flicker noise. In a layout
  they would be drawn as stacks of minimum-length devices, whose current,
  output resistance and matching were not simulated.
- Jitter and phase noise are estimates from simulated sensitivities and
  device noise, not simulated random jitter. A scratch run at tt on an
  earlier ring, with 20 kicks for each node class in place of 7, showed
  the bench's figure for the ring stages reading about 12% low (Jitter
  budget, doc/notes/jitter-budget.md).
- Ring mismatch is covered by the ring bench alone, with four seeds. The
  loop bench draws threshold mismatch only in the bias, PFD and pump
  leaves, as the model carries, so no closed-loop run has a ring with
  mismatch.
- Four seeds is a small sample. The ring bench's worst seed is not a
  three-sigma figure, and forced_sink's two seeds are not either (the level
  buffer's offset was 0.51 to 0.58 mV sigma over 16 seeds in scratch runs,
  Level buffer offset too large for the sink row,
  doc/notes/lpf-buffer-offset-units.md).
- Resistors and capacitors are ideal parts scaled by the corner's spread,
  so no figure holds their parasitics or mismatch.

Open items
~~~~~~~~~~

Every item of the pending list, signoff/pending, is open. The table gives
each one with its reason, as the list gives it.

.. include:: datasheet_rows.rst
   :start-after: .. pending-begin
   :end-before: .. pending-end

Regenerating this document
--------------------------

The table of rows, the jitter budget and the open items come from one
sign-off run. Run the generator on that run's values.csv, whose folder
also holds the model bench's logs, and name the run::

    build/venv/bin/python doc/datasheet_rows.py RUN/build/signoff/sinter_tile/spec/values.csv \
        --run "the CI run of commit ABCDEF on a clean clone"

Each plot comes from one command on the same run (``make datasheet RUN=DIR
RUN_NAME="..."`` runs them all, with the generator):

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Plot
     - Command
   * - tuning_tt.png
     - ``cp RUN/build/signoff/sinter_tile/spec/ring/tt/tuning_tt.png doc/plots/``
   * - phase_noise_tt.png
     - ``cp RUN/build/signoff/sinter_tile/spec/model/tt/phase_noise_tt.png doc/plots/``
   * - settling_tt.png
     - ``build/venv/bin/python doc/plots/plot_settling.py RUN/build/signoff/sinter_tile/spec/model/tt --run "..."``
   * - lock_transient_tt.png
     - ``build/venv/bin/python doc/plots/plot_lock_transient.py RUN/build/signoff/sinter_tile/spec/loop/tt --run "..."``
   * - routed_logic.png
     - ``klayout -zz -rd gds=RUN/build/signoff/sinter_tile/spec/flow/tt/flow/results/asap7/sinter_ctrl/base/6_final.gds -rd out=doc/plots/routed_logic.png -r flow/picture.py``

Note that the ring and model benches copy their tt plots into
doc/plots/ of the checkout they run in, so a ``signoff sim`` of either bench
at tt replaces the committed plot.
