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

This is the first closed loop: every analog block is a first-cut transistor
schematic that works at tt, and the modulator is the RTL in d_cosim. Every
figure below comes from the run named beside it. "Schematic" means the
netlisted xschem leaves with a wire load of 0.15 fF on every local net; no
layout or extraction exists yet.

| Row (limit) | tt | ss | ff | Run and source |
|---|---|---|---|---|
| band_low: lowest band at 0.2 V (at most 2.0 GHz) | 1.548 GHz | 1.325 GHz | 1.869 GHz | ring bench, `signoff sim signoff/sinter_tile.toml ring --corner X`, 2026-12-20; schematic |
| band_high: highest band at 0.5 V (at least 4.0 GHz) | 5.184 GHz | 4.231 GHz | 6.439 GHz | same runs; schematic |
| band_overlap: least overlap over 2.0 to 4.0 GHz (at least 5%) | 15.34% | 7.37% | 26.04% | same runs; schematic |
| the three band rows with every wire load doubled (stretch) | 1.539, 5.035 GHz, 15.34% | 1.320, 4.120 GHz, 7.26% | 1.858, 6.234 GHz, 25.89% | same runs, cwire = 0.3 fF; schematic |
| lock_typical: locked frequency error at 3.2 GHz, N = 12.8 (at most 100 ppm) | 62.6 ppm (windows at 79 to 119 and 119 to 159 ns: -62.6 and -47.0 ppm) | not run | not run | loop bench (benches/loop.py) run on 2026-12-20 with the tt header and netlist that `signoff sim signoff/sinter_tile.toml loop --corner tt` writes; schematic, every analog block on transistors, modulator RTL in d_cosim |
| correction of a further 20 ps divider lag, ten reference cycles | +17.9 ps at the enable, +5.1 ps after ten cycles; the divider counted the same in both runs | not run | not run | loop bench, step run against the closed loop, same run; schematic |
| CPU time of the closed loop | 19.2 CPU minutes for 163 ns (117 CPU minutes a simulated microsecond); the whole bench 52.9 CPU minutes, 37 minutes of wall time | | | loop bench, same run |
| fraction step 12.8 to 12.85, settling to 100 ppm | 238 ns with the main pump first and the auxiliary pump after 28 reference cycles; 458 ns with both pumps throughout | | | `make behav`, 2026-12-20; bench-only behavioural blocks around the modulator RTL, not the schematic |

Every other row of the specification (divider margin, pump currents, loop
bandwidth and phase margin, settling, jitter, spurs, power, the loop at ss
and ff, model agreement, logic and flow) has no bench yet.

Figures not met, and every bench, cell and planted fault not built yet, are
listed in signoff/pending, which CI prints. Design failures met on the way,
with their causes and fixes, are in doc/notes/; the design review and its
second round are in doc/design_review.rst.

Plots: doc/plots/tuning_tt.png (ring bench, tt), doc/plots/lock_transient_tt.png
(loop bench, tt), doc/plots/behav_fraction_step.png (behavioural bench).

## Getting started

On a fresh clone, with the tools below installed, one command runs the main
job, the transistor loop at the typical corner:

    make loop

and one command passes the tests:

    make test

Both build what they need first (Python packages into build/venv, the leaf
netlists, the modulator for d_cosim). `make loop` takes about half an hour
on one core.

## Tools

The project needs ngspice 45 with its d_cosim and Icarus Verilog shims,
xschem, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and the
sign-off command `signoff`. `make signoff` runs `signoff run
signoff/sinter_tile.toml` over every bench at the tt, ss and ff corners and
ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, signoff/pending.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics and symbols, the kit symbols and the netlist steps |
| spice/ | hand-written levels above the leaves (divider, sinter_tile) |
| rtl/ | synthesisable SystemVerilog |
| model/ | the plan's linear loop at the reference rate |
| measure/ | measurement code shared by the benches |
| benches/ | signoff benches, bench-only behavioural blocks and d_cosim wrappers |
| tests/ | pytest cases and their inputs |
| signoff/ | the sign-off configuration, the copy of the locked limits, pending |
| doc/ | design review table, design notes, plots |
