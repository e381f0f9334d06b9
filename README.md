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

This stage adds the control logic, the real-number model around it, and the
loop at every corner. Every analog block is a transistor schematic, the
logic is synthesisable SystemVerilog that runs in the model and, for the
modulator, in d_cosim inside the transistor decks. "Schematic" means the
netlisted xschem leaves with a wire load of 0.15 fF on every local net; no
layout or extraction exists yet. "Model" means the real-number model with
its parameters fitted to block simulations that the bench runs at the same
corner.

Every figure below comes from one CI run, `signoff run
signoff/sinter_tile.toml` on a clean clone with an empty HOME (2026-12-21, commit 229c708),
unless its row names another run.

| Row (limit) | tt | ss | ff | Bench and source |
|---|---|---|---|---|
| band_low: lowest band at 0.2 V (at most 2.0 GHz) | 1.548 GHz | 1.325 GHz | 1.869 GHz | ring; schematic |
| band_high: highest band at 0.5 V (at least 4.0 GHz) | 5.184 GHz | 4.231 GHz | 6.439 GHz | ring; schematic |
| band_overlap: least overlap over 2.0 to 4.0 GHz (at least 5%) | 15.34% | 7.37% | 26.04% | ring; schematic |
| the three band rows with every wire load doubled (stretch) | 1.539, 5.035 GHz, 15.34% | 1.320, 4.120 GHz, 7.26% | 1.858, 6.234 GHz, 25.89% | ring, cwire = 0.3 fF; schematic |
| pump_net: net integral current error, worst of 32 seeds over 0.2 to 0.5 V (at most 40%) | 18.42% | 20.97% | 27.87% | pump; schematic |
| pump_each: each pump's error, worst of 32 seeds (at most 20%) | 9.63% | 11.88% | 18.94% | pump; schematic |
| pump_net and pump_each with every wire load doubled (stretch) | 18.31%, 9.77% | 20.85%, 11.78% | 28.07%, 19.11% | pump, cwire = 0.3 fF; schematic |
| forced_level: vx forced to V_lo, V_mid and V_hi, worst error (at most 5 mV) | 0.408 mV | 0.329 mV | 0.550 mV | forced; schematic, no mismatch |
| forced_sink: vx error while it sinks I_CPM through R1 (at most 2.4 mV) | 0.052 mV | 0.416 mV | 0.173 mV | forced; schematic, no mismatch |
| forced_step: the I_CPM R1 step of vc in the gain count (printed) | 117.03 mV | 135.84 mV | 99.76 mV | forced; schematic |
| bw_low: least loop bandwidth over bands (at least 3 MHz) | 3.932 MHz | 3.418 MHz | 3.627 MHz | model, worst of no mismatch and the highest and lowest net-current seeds |
| bw_high: greatest loop bandwidth over bands (at most 6 MHz) | 4.833 MHz | 5.232 MHz | 4.434 MHz | model, same |
| phase_margin: least over bands (at least 50 degrees) | 59.24 | 54.40 | 57.95 | model, same |
| settle: 2.0 to 4.0 GHz step either way, to 100 ppm (at most 2 us) | 0.838 us | 1.090 us | not printed: 2.0 GHz does not calibrate | model, no mismatch and the lowest net-current seed |
| frac_spur: largest fractional spur at 3.2 GHz (stretch, at most -40 dBc) | -55.62 dBc | -58.98 dBc | -52.11 dBc | model, same three sets |
| model_calibration: targets from 2.0 to 4.0 GHz that calibration cannot place (project row, 0) | 0 | 0 | 3 (2.0 GHz in every set) | model |
| lock_typical and lock: locked frequency error at 3.2 GHz, N = 12.8 (at most 100 ppm) | 4.49 ppm | 25.40 ppm | 10.94 ppm | loop, settling run (fitted behavioural ring and divider; PFD, pumps, filter and bias on transistors; modulator RTL in d_cosim), worse of its last two windows |
| twin A: 20 ps more divider lag, over ten cycles (right counts and sign, or the bench fails) | +20.5 to +3.4 ps | +20.0 to +1.8 ps | +20.5 to +2.9 ps | loop, twin A less the base run, every analog block on transistors |
| agreement: step_error_pct, model against transistors on a 1% reference step (at most 20%) | 5.37% (phase 5.37, vx 5.19) | 25.89% (phase 18.63, vx 25.89), missed | 6.99% (phase 5.33, vx 6.99) | loop, twin B less the base run against the model's answer |
| band and trim of the loop, from the logic's calibration in the model | band 5, trim 4 | band 6, trim 5 | band 3, trim 3 | loop, seed 17 (highest net current at every corner) |
| logic_bench, logic_cases, logic_reset (failures 0, x_outputs 0) | failures 0, 32 cases (1 listed miss), x_outputs 0 | | | logic (no SPICE corner) |

Figures not met, and every bench, cell and planted fault not built yet, are
listed in signoff/pending, which CI prints. Design failures met on the way,
with their causes and fixes, are in doc/notes/; the design review and its
rounds are in doc/design_review.rst.

Plots: doc/plots/tuning_tt.png (ring bench, tt, schematic),
doc/plots/lock_transient_tt.png (the first loop's bench at tt, 2026-12-20,
before this stage's split) and doc/plots/behav_fraction_step.png
(behavioural bench, not the schematic).

### Calibration at each corner

The model bench runs the logic's calibration in the model for a target in
every band, with no mismatch and with the pump currents of the highest and
the lowest net-current seed of 32. The gain calibration's target for
I_CPM R1 K_VCO/f is 0.14, so a nominal part takes trim 4
(doc/notes/model-bandwidth-low-ss.md). Bands and trims chosen, in the model
bench runs of the CI run above:

| Target | tt | ss | ff |
|---|---|---|---|
| 2.0 GHz | band 1, trim 4 (every set) | band 3, trim 5; seed 17 trim 4 | fails in every set |
| 3.2 GHz | band 5, trim 4 (every set) | band 6, trim 5 (every set) | band 3, trim 4; seed 17 trim 3 |
| 4.0 GHz | band 6, trim 4 (every set) | band 7, trim 5; seed 17 trim 5, seed 7 trim 6 | band 5, trim 4 (every set) |
| the other targets, one in every band | bands 2 to 4, trim 4 (every set) | bands 4 and 5, trim 5; seed 17 trim 4 | bands 0 to 2, trim 4, both seeds trim 3; band 4, trim 4 (every set) |

The seeds are the highest and the lowest net-current seed of the 32 at that
corner (tt 17 and 12, ss 17 and 7, ff 17 and 12).

At ff the lowest band runs at about 2.02 GHz at V_lo, so no band brackets
2.0 GHz and calibration sets cal_failed there. The bandwidth, margin and
spur at ff cover the targets that calibrated, and settle_us is not printed
at ff because a 2.0 to 4.0 GHz step needs both ends.

### The loop bench

The loop at 3.2 GHz (N = 12.8) runs in two parts at every corner, as the
specification allows. The settling run has a behavioural ring and divider
fitted at that corner, with the PFD, pumps, filter and bias on transistors
and the modulator RTL in d_cosim. It starts about 1500 ppm and 250 ps from
lock and gives freq_error_ppm, the worse of two 30-cycle windows at its end.
The transistor runs then start in lock from the settling run's state, with
every analog block on transistors: a base run, twin A with 20 ps more
divider lag (right counts and a correction of the right sign over ten
cycles, or the bench fails), and twin B with the reference 1% faster for
20 cycles. step_error_pct compares twin B less the base run with the
model's answer to the same step, on the divider lag and on vx, and takes
the worse. The loop runs at the band and trim that the logic's calibration
chooses in the model, with the pump currents and the threshold draws of the
highest net-current seed in the bias, PFD and pump leaves.

The whole transistor loop at tt, settling from 100 ps of extra lag, is the
make target `make loop-whole` (about 200 CPU minutes on one core, not run
in CI). Its last run (2026-12-21, tt, no mismatch, trim 3, with
the bench's earlier integration setting, trtol 1, from before commit
b7637b5) started the whole deck 100 ps past the settling run's lag and came
within -1.32 and -8.29 ppm in its two 30-cycle windows (653 to 773 and 773
to 893 ns). The whole run took 183 CPU minutes for 895 ns simulated, and the
target 197 CPU minutes, 3.7 hours on one core; schematic, every analog block
on transistors, modulator RTL in d_cosim.

### CPU time

CPU minutes of each bench in the CI run above, as the benches print them
(ngspice, Icarus and the scripts):

| Bench | tt | ss | ff | Runs in CI |
|---|---|---|---|---|
| ring (and again with cwire = 0.3 fF) | 1.76 (1.73) | 1.61 (1.80) | 1.80 (1.97) | 10.67 |
| pump (and again with cwire = 0.3 fF) | 1.29 (1.34) | 1.26 (1.23) | 1.31 (1.36) | 7.79 |
| forced | 1.45 | 1.46 | 1.44 | 4.35 |
| model | 4.58 | 4.25 | 4.94 | 13.77 |
| loop (settling run; transistor runs) | 43.27 (7.66; 31.68) | 38.42 (7.71; 26.53) | 49.25 (9.08; 35.86) | 130.94 |
| logic | 3.84 | | | 3.84 |

The planted faults rerun the logic bench once and the model bench at every
corner, and the tests, synthesis and builds take the rest. The whole CI run
took 187.5 CPU minutes (`/usr/bin/time` over `.ci/run`) and 37.5 minutes of
wall time on 8 cores, against the project's limit of 200 CPU minutes.

## Getting started

On a fresh clone, with the tools below installed, one command runs the main
job, the loop bench at the typical corner:

    make loop

and one command passes the tests:

    make test

Both build what they need first (Python packages into build/venv, the leaf
netlists, the modulator for d_cosim). `make loop` costs about 50 CPU minutes
and about 25 minutes of wall time on four cores.

## Tools

The project needs ngspice 45 with its d_cosim and Icarus Verilog shims,
xschem, Icarus Verilog, Yosys with read_slang, the ASAP7 kit under
`$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. `make signoff`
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
| doc/ | design review table, design notes, plots |
