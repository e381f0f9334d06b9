Control logic layout
====================

The control logic (rtl/, top sinter_ctrl) is taken from RTL to a routed
layout by the stock OpenROAD-flow-scripts flow for ASAP7 on the kit's
low-threshold cells. One script, flow/run.py, runs the flow in a work folder
outside the source tree, times the routed and extracted layout at the slow
and fast library corners with a 5% derate, and prints the figures that the
rows flow_violations, flow_setup and flow_hold judge. Every figure below
comes from the extracted layout (OpenRCX on the routed GDS), not from a
model.

Running the flow
----------------

You need the flow in ``$FLOW_HOME`` (asap7 platform), ``openroad``,
``yosys`` with read_slang, ``klayout`` and ``make``. Then:

.. code-block:: sh

   make flow                                            # build/flow/run, and the picture
   signoff sim signoff/sinter_tile.toml flow --corner tt  # as CI runs it
   build/venv/bin/python flow/run.py --work DIR         # any work folder

``make flow`` also redraws doc/plots/routed_logic.png from the GDS with
flow/picture.py. The script empties the flow's stage folders in its work
folder first, so every step runs again. It writes the flow's output to
flow.log there and prints only its own progress and figures. It stops with a
non-zero exit when a step fails, or when a report that it reads is missing,
unreadable, or disagrees with the router's log. The one failure that it
turns into a figure is a detailed placement that leaves cells unplaced (a
core too small): it prints them as violations and prints no slack, so the
slack rows are not measured and fail.

The flow's ``make lvs`` is left out, because it fails as installed. The
KLayout DRC deck of the platform (``make drc``) is not run either. The
violations figure counts the detailed router's own DRC report.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - flow/config.mk
     - the flow's design configuration
   * - flow/constraints.sdc
     - clocks, port delays, crossings and derate, in ps and fF
   * - flow/post_cts.tcl
     - timing repair after the clock tree, with the constraints read again
   * - flow/report.tcl
     - the bench's own timing session on the final layout
   * - flow/run.py
     - runs the flow and the timing session, parses and prints the figures
   * - flow/picture.py
     - draws the routed block with KLayout

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - cells
     - ASAP7 7.5-track, LVT (``ASAP7_USE_VT``)
     - the IP's own threshold flavour
   * - HDL reader
     - ``SYNTH_HDL_FRONTEND = slang``
     - the flow then reads the SystemVerilog with the same read_slang as
       ``make synth``, so no converted netlist stands between the RTL and the
       layout
   * - synthesis corner
     - ``CORNER = WC``, ABC aimed at 1000 ps
     - map for the slow corner and for the faster clock
   * - timing and repair corners
     - ``CORNERS = slow fast``, the kit's SS (0.63 V, 100 C) and FF (0.77 V, 0 C) libraries
     - the flow repairs only the corners that it is given
   * - floorplan
     - 50% utilisation, square, 2 um margin, placement density 0.62
     - a 35% core was tried and routed no faster
   * - placement
     - not timing- or routability-driven
     - both clocks have ample slack, and it saves about a CPU minute
   * - clock tree
     - ``CTS_CLUSTER_SIZE = 16``
     - keeps each leaf within the SDC's fanout of 20
   * - repair margins
     - 20 ps setup, 20 ps hold
     - headroom for the step from placement estimates to extracted wires
   * - repair after the tree
     - ``SKIP_CTS_REPAIR_TIMING = 1`` and flow/post_cts.tcl
     - the port delays follow the mean clock arrival, which exists only once
       the tree is built, so the SDC is read again (through ``SINTER_SDC``,
       because ``SDC_FILE`` is unset by then) before repair
   * - detailed route
     - ``-no_pin_access``, up to 64 passes
     - reuses the access points of global routing, which saves 4 CPU minutes
   * - reports
     - ``SKIP_REPORT_METRICS = 1``, no supply drop analysis
     - no figure uses them

Constraints
-----------

The reference clock is 4000 ps. The divider clock is timed at 1000 ps. The
model asserts in every run that no divider output period is shorter
(divider_timing in model/pll_model.sv, whose period a test holds equal to the
SDC's). Both clocks carry 20 ps of setup and 10 ps of hold uncertainty.
Every cell and net delay is derated by 0.95 early and 1.05 late at both
corners.

The divider clock enters on two pins, div_clk and ratio_clk, which the top
level ties to the same divider output. ratio_clk clocks only the five ratio
flops, so that their tree is short. The divider reads its controls from the
first input edge after its output rises, so the ratio must settle within one
input period less the 40 ps that the divider needs and 25 ps for ratio_map's
two gate levels. With the ring at 4.2 GHz at most while the ratio moves,
that is 173 ps after the clock at the pin, and the ratio ports are
constrained against the port's clock edge, so the tree's latency counts
(doc/notes/flow-ratio-output-timing.md).

The register bus enters and the reference-domain outputs leave a quarter of
the reference period outside (1000 ps), and the other divider-domain outputs
(band, lock, loss_of_lock) a quarter of the divider period (250 ps), each
against the mean clock arrival of its own domain (signoff's
``at_mean_arrival``). The minimum delays are 0. Inputs are driven by
BUFx2 and the clocks by BUFx4, and each output drives 2 fF.

No false path or clock group covers the two clocks as a whole. Each crossing
is bounded by what its handshake needs, with ``set_max_delay 1000
-ignore_clock_latency`` and no hold check:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Scheme in the RTL
     - Endpoints
   * - toggles and levels, both ways (gate, request, ack, result, lost,
       lock, loss, clear, the reference's rising and falling toggles)
     - two-flop sync_bit
     - ``*synchroniser.stage*/D``
   * - int, fraction, band and count mode into the divider domain
     - held from the request toggle until its acknowledge returns
     - ``divider.int_part``, ``frac``, ``band_next``, ``count_mode``
   * - divider count into the reference domain
     - held once the result toggle has flipped
     - ``counter.count``
   * - lock detector's divider count
     - 6-bit Gray code sampled on the falling reference edge
     - ``detector.gray_stage``

One divider period is less than the two destination edges that a toggle
needs before a held bus is taken, and it keeps every Gray sample within one
count. The asynchronous reset reaches only the two reset synchronisers and
is bounded to 1000 ps with no hold check. The bench's timing session runs
check_setup and stops if any endpoint is left unconstrained.

Figures
-------

From the CI run of commit 37a031a (``signoff run`` on a clean clone),
extracted layout, 5% derate:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Row
   * - setup slack (ns)
     - 0.0014
     - 0.0728
     - flow_setup, at least 0: 0.0014
   * - hold slack (ns)
     - 0.0469
     - 0.0184
     - flow_hold, at least 0: 0.0184
   * - router DRC, antenna, max slew, max capacitance, max fanout
     - 0, 0, 0, 0, 0
     -
     - flow_violations, at most 0: 0

The worst setup path is the ratio's output port: ratio[2] arrived 151.6 ps
after the divider clock's edge at the pin against the 153 ps that its
output delay leaves, so the budget of doc/notes/flow-ratio-output-timing.md
is met with 1.4 ps to spare. The layout holds 5,858 cells (fill left out)
with 714.84 um2 of cell area on a 39.8 um square die. Of those, 331 are
taps and end caps, 730 tie cells, 60 clock buffers and 151 hold buffers.
717 of the tie cells hold an unused asynchronous input of the 717
flip-flops (613 set inputs, 104 reset inputs of flops that reset to 1),
because the kit's only flop with an asynchronous input, DFFASRHQNx1, has
both.

The bench cost 37.09 CPU minutes (36.72 of them in the flow) and 16.5
minutes of wall time in that run
(4 threads, with other benches sharing the machine), most of it in the detailed
router, whose first three passes reroute every net
(doc/notes/flow-cpu-time.md). On a 2-core machine the script uses 2
threads.

The picture doc/plots/routed_logic.png shows M1 to M7 and the vias of the
layout of that run.

Planted fault
-------------

tests/faults/flow_floorplan_too_small.patch squeezes the core from 50% to
84% utilisation, with the placement density raised from 0.62 to 0.98, as if
to save area on the tile. Global placement still fits the cells, but once
the clock tree's buffers are in, detailed placement cannot place them all,
and the flow stops there. The script then prints the unplaced cells as its
violations figure and no slack, so flow_violations is missed by its figure
and flow_setup and flow_hold are not measured. In copies of the project
with the patch applied, ``signoff sim signoff/sinter_tile.toml flow
--corner tt`` (2026-12-21) printed violations = 18 on 4 threads and 14 on
2 threads (a trial run of the script on 4 threads left 14), for 2.3 CPU
minutes and 2 minutes of wall time.

Two other slips were tried. At 85% utilisation global placement itself
stops, with the cells, taps and ties over 100% of the core, which the
script can only report as a failed run, not as a figure; at 75 to 83% the
block placed and went on to route. The router capped at its first pass
(``-droute_end_iter 0``) left 1123 violations, but that run cost 14.21 CPU
minutes, six times as much, and CI has no room for it.
