# sinter-tile

sinter-tile is a fractional-N clock synthesiser IP for the per-tile clock of a
many-tile accelerator. It makes 2.0 to 4.0 GHz from a 250 MHz reference on
ASAP7 low-threshold FinFETs, fed from its own 0.7 V rail. Two charge pumps
form a capacitance multiplier: the main pump drives the control node and an
auxiliary pump of 0.75 of its current and opposite sign drives the top of the
integrating capacitor, so that capacitor is a quarter of a single-pump
design. After a frequency change the main pump works alone, and a
reference-cycle counter enables the auxiliary pump before the output crosses
its target. A current limiter in the ring's voltage-to-current converter
clamps the overshoot, so the ring never outruns the divider.

```
 ref 250 MHz --> PFD --up/dn--> main pump ------+--> vc --R2--> vctrl --> VIC + ring --> outbuf --> clk_out (20 fF)
 (50 ohm,     (en)  \         aux pump (-0.75) -> vx          |              |  band[2:0]
  20 ps)              \     (aux_en, trim)      C1, C2, C3    |              v
                       +<------------ fdiv <---- MMD 4..31 <---+---------- ring
 logic (ref domain): registers, start-up, band search, gain cal, aux counter, DVFS, lock detect
 logic (fdiv domain): MASH 1-1-1, MMD ratio, reference monitor
```

## Results

This release takes the control logic through the kit's stock OpenROAD flow,
plants a layout fault, and closes the IP with a datasheet. The datasheet,
doc/datasheet.rst, is the user guide: the design, ports, registers,
operating modes and sequences, every row of the specification with its
figure at tt, ss and ff and the run that made it, the jitter estimate by
source, the doubled wire loads, the corner crossings, the logic's layout
and the caveats. Its table of rows is generated from one sign-off run by
doc/datasheet_rows.py into doc/datasheet_rows.rst (`make datasheet`).

Every analog block is a transistor schematic, and the logic is
synthesisable SystemVerilog that runs in the model and, for the modulator,
in d_cosim inside the transistor decks. The model's fractional spur and
jitter budget take the modulator's ratios from its RTL, run in Icarus. "Schematic" means the netlisted
xschem leaves with a wire load of 0.15 fF on every local net; no analog
block has a layout or an extraction. "Model" means the real-number model
with its parameters fitted to block simulations that the bench runs at the
same corner. The logic's layout figures come from its extracted layout.

The CI run of commit 37a031a (`.ci/run` on a clean clone with an empty
HOME, 2026-12-22) ended SIGNOFF OPEN: every row of the specification is met
except agreement at ss (23.35% against 20%, the model against the
transistor loop on a 1% reference step), which stands on signoff/pending
with its cause not found (doc/notes/loop-agreement-ss.md). The planted
faults were caught 4 of 4. The stretch row jitter_stretch (9 ps) is missed
at every corner and gates nothing. Three open items of the project's own,
the ring's compression at ff hot and two corner crossings, are on the
pending list as well.

A few figures of that run (every row, with its run, is in the datasheet):

| Row (limit) | tt | ss | ff | Source |
|---|---|---|---|---|
| band_low, band_high, band_overlap: worst of no mismatch and seeds 1 to 4 (at most 2.0 GHz, at least 4.0 GHz, at least 5%) | 1.340, 5.493 GHz, 20.29% | 1.024, 4.338 GHz, 13.81% | 1.893, 7.134 GHz, 25.59% | ring; schematic |
| ring_room: room left after drift over temperature and supply (project row, at least 0) | 5.36% | 4.81% | 5.81% | drift; schematic |
| pump_net, pump_each: worst of 32 seeds (at most 40%, 20%) | 18.42%, 9.63% | 20.97%, 11.88% | 27.87%, 18.94% | pump; schematic |
| forced_sink: worst of no mismatch and seeds 1 and 2 (at most 2.4 mV) | 0.635 mV | 0.864 mV | 0.852 mV | forced; schematic |
| bw_low, bw_high (at least 3 MHz, at most 6 MHz) | 3.665, 5.396 MHz | 3.235, 5.579 MHz | 3.668, 4.758 MHz | model |
| phase_margin (at least 50 degrees) | 58.58 | 52.58 | 57.78 | model |
| settle: 2.0 to 4.0 GHz either way, to 100 ppm (at most 2 us) | 0.810 us | 1.574 us | 0.874 us | model |
| jitter: 1 kHz to 100 MHz at 3.2 GHz (at most 12 ps; stretch 9 ps) | 10.53 ps | 10.96 ps | 10.83 ps | model, with the modulator RTL's own sequence; an estimate from sensitivities and device noise |
| ref_spur: integer mode (at most -35 dBc) | -76.51 dBc | -76.36 dBc | -65.37 dBc | spur; schematic |
| frac_spur: largest fractional line at 3.2 GHz (stretch, at most -40 dBc) | -56.59 dBc | -58.44 dBc | -52.55 dBc | model, with the modulator RTL's own sequence |
| power at 4.0 GHz (at most 45 mW) | 1.183 mW | | | power; analog 0.756 mW schematic, logic 0.428 mW estimated |
| lock: locked error at 3.2 GHz (at most 100 ppm) | 52.55 ppm | 27.57 ppm | 13.20 ppm | loop, settling run |
| agreement: model against transistors on a 1% step (at most 20%) | 4.98% | 23.35%, missed | 6.20% | loop, whole transistor deck |
| flow_violations, flow_setup, flow_hold (0, at least 0, at least 0) | 0, 0.0014 ns, 0.0184 ns | | | flow; extracted layout |
| logic_bench, logic_cases, logic_reset (failures 0, at least 6 cases, x outputs 0) | 0, 30, 0 | | | logic |

Figures not met, and anything not built, are listed in signoff/pending,
which CI prints. Design failures met on the way, with their causes and
fixes, are in doc/notes/; the design review and its rounds are in
doc/design_review.rst. The doubled wire loads are reported in
doc/wire_loads.rst, the corner crossings in doc/crossings.rst and the
logic's layout in doc/flow.rst.

### The loop bench

The loop at 3.2 GHz (N = 12.8) runs in two parts at every corner, as the
specification allows: a settling run with a behavioural ring and divider
fitted at that corner and the PFD, pumps, filter and bias on transistors,
then a base run and a twin with the reference 1% faster, started in lock
with every analog block on transistors (datasheet, Reading the table).

The whole transistor loop at tt, settling from 100 ps of extra lag, is the
make target `make loop-whole` (about 200 CPU minutes on one core, not run
in CI). Its last run (2026-12-21, tt, no mismatch, with the first cut's
ring, from before commit b7637b5) came within -1.32 and -8.29 ppm in its
two 30-cycle windows; 183 CPU minutes for 895 ns simulated. It was not run
again on the ring of this release, nor with the mended modulator.

### CPU time

CPU minutes of each bench in the CI run of commit 37a031a, as the benches print them
(ngspice, Icarus, OpenROAD and the scripts):

| Bench | tt | ss | ff | In CI |
|---|---|---|---|---|
| ring (and again with cwire = 0.3 fF) | 2.24 (1.52) | 2.06 (1.38) | 2.67 (1.75) | 11.62 |
| drift | 2.57 | 2.89 | 2.64 | 8.10 |
| limit (and again with cwire = 0.3 fF) | 1.70 (2.09) | 1.58 (2.02) | 1.73 (2.17) | 11.29 |
| pump (and again with cwire = 0.3 fF) | 0.80 (0.92) | 0.77 (0.96) | 0.83 (1.02) | 5.30 |
| forced | 1.88 | 1.77 | 2.22 | 5.87 |
| spur | 0.52 | 0.54 | 0.66 | 1.72 |
| power | 0.59 | | | 0.59 |
| model | 4.21 | 4.67 | 4.94 | 13.82 |
| loop | 26.65 | 24.00 | 35.05 | 85.70 |
| logic (model runs in Icarus) | 2.43 | | | 2.43 |
| flow (OpenROAD, 4 threads) | 37.09 | | | 37.09 |

The benches add up to about 184 CPU minutes. The planted faults rerun the
logic bench, the model bench at tt, the pump bench at tt and the flow up to
its failed placement (224 s of wall time), and the tests, synthesis and
builds take the rest. The whole CI run took 196.4 CPU minutes (`/usr/bin/time`
over `.ci/run`: 11618.2 s user and 163.6 s system) and 36.1 minutes of wall
time on 8 cores, against the project's limit of 200 CPU minutes. The pump
bench's figures are the sums of the runs that it lists. The loop bench at
ff includes 6.0 CPU minutes of a settling deck that stopped on its time
step and ran again with KLU (doc/notes/loop-settle-time-step.md). The
benches whose decks did not change since the CI run of commit 6d3576c
(ring, drift, pump, forced, spur) took 0 to 17% more CPU time in this run
than in that one (166.0 CPU minutes in all) for the same decks; the CPU
time of the same work moves with the machine's load
(doc/notes/loop-cpu-room.md).

## Getting started

On a fresh clone, with the tools below installed, one command runs the main
job, the loop bench at the typical corner:

    make loop

and one command passes the tests:

    make test

Both build what they need first (Python packages into build/venv, the leaf
netlists, the modulator for d_cosim). `make loop` costs about 30 CPU minutes
and about 20 minutes of wall time.

Longer runs are make targets outside CI, whose results are recorded in the
documents: `make wire-sweep` (doc/wire_loads.rst), `make crossings`
(doc/crossings.rst), `make loop-whole` and `make divider-check`. `make
flow` runs the logic's layout in build/flow/run and redraws its picture,
and `make datasheet RUN=DIR RUN_NAME="..."` regenerates the datasheet's
tables and plots from a sign-off run in the clone DIR.

## Tools

The project needs ngspice 45 with its d_cosim and Icarus Verilog shims,
xschem, Icarus Verilog, Yosys with read_slang, the ASAP7 kit under
`$PDK_ROOT`, Python 3.11, OpenROAD-flow-scripts in `$FLOW_HOME` with
`openroad` and `klayout` (for the logic's layout, `make flow`) and the
sign-off command `signoff`. `make signoff`
runs `signoff run signoff/sinter_tile.toml` over every bench at the tt, ss
and ff corners and ends with a verdict line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols, the kit symbols and the netlist steps |
| spice/ | hand-written levels above the leaves (divider, sinter_tile) |
| rtl/ | synthesisable SystemVerilog of the control logic, and its synthesis check |
| model/ | the real-number model in SystemVerilog, its runner, the block fits, the linear loop and the modulator RTL's sequence from Icarus |
| measure/ | measurement code shared by the benches |
| benches/ | signoff benches, bench-only behavioural blocks and d_cosim wrappers |
| tests/ | pytest cases, their inputs and the planted faults |
| signoff/ | the sign-off configuration, the copy of the locked limits, pending |
| flow/ | the logic's OpenROAD flow: configuration, constraints, scripts |
| doc/ | datasheet, design review table, reports, design notes, plots |
