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
in d_cosim inside the transistor decks. "Schematic" means the netlisted
xschem leaves with a wire load of 0.15 fF on every local net; no analog
block has a layout or an extraction. "Model" means the real-number model
with its parameters fitted to block simulations that the bench runs at the
same corner. The logic's layout figures come from its extracted layout.

RELEASE_VERDICT_PARAGRAPH

A few figures of that run (every row, with its run, is in the datasheet):

| Row (limit) | tt | ss | ff | Source |
|---|---|---|---|---|
README_ROWS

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
again on the ring of this release.

### CPU time

CPU minutes of each bench in RELEASE_RUN, as the benches print them
(ngspice, Icarus, OpenROAD and the scripts):

CPU_TABLE

CPU_PARAGRAPH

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
| model/ | the real-number model in SystemVerilog, its runner, the block fits and the linear loop |
| measure/ | measurement code shared by the benches |
| benches/ | signoff benches, bench-only behavioural blocks and d_cosim wrappers |
| tests/ | pytest cases, their inputs and the planted faults |
| signoff/ | the sign-off configuration, the copy of the locked limits, pending |
| flow/ | the logic's OpenROAD flow: configuration, constraints, scripts |
| doc/ | datasheet, design review table, reports, design notes, plots |
