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

This stage cuts the ring's drift over temperature and supply, spaces its
bands as a thermometer bank, and adds the drift, limit, spur and power
benches, the jitter budget, the doubled-wire-load sweep and the corner
crossings. Every analog block is a transistor schematic, and the logic is
synthesisable SystemVerilog that runs in the model and, for the modulator,
in d_cosim inside the transistor decks. "Schematic" means the netlisted
xschem leaves with a wire load of 0.15 fF on every local net; no layout or
extraction exists yet. "Model" means the real-number model with its
parameters fitted to block simulations that the bench runs at the same
corner.

Every figure below comes from one CI run, `signoff run
signoff/sinter_tile.toml` on a clean clone with an empty HOME (2026-12-21,
commit 5d6fb89), except power and the reference spur, which come from
`signoff sim` runs of the benches of commit 3e35cb9, after the spur
bench's ring windows were lengthened for the new ring.

| Row (limit) | tt | ss | ff | Bench and source |
|---|---|---|---|---|
| band_low: lowest band at 0.2 V (at most 2.0 GHz) | 1.295 GHz | 0.956 GHz | 1.885 GHz | ring; schematic |
| band_high: highest band at 0.5 V (at least 4.0 GHz) | 5.954 GHz | 4.470 GHz | 8.110 GHz | ring; schematic |
| band_overlap: least overlap over 2.0 to 4.0 GHz (at least 5%) | 20.89% | 15.42% | 24.79% | ring; schematic |
| the three band rows with every wire load doubled (stretch) | 1.290, 5.673 GHz, 21.75% | 0.953, 4.274 GHz, 16.37% | 1.877, 7.715 GHz, 25.61% | ring, cwire = 0.3 fF; schematic |
| band_low_hot: lowest band at 0.2 V, ff, 125 C, 0.665 V (project row, at most 2.0 GHz) | | | 1.862 GHz | drift; schematic |
| band_high_cold: highest band at 0.5 V, ss, -40 C, 0.735 V (project row, at least 4.0 GHz) | | 4.738 GHz | | drift; schematic |
| ring_room: least room less drift, calibrated anywhere in temperature and supply and moved anywhere else (project row, at least 0) | 1.378% | -1.188%, missed | 1.367% | drift; schematic, largest drift 6.25 / 6.27 / 8.44% |
| limit_margin: limited top below the divider's maximum, worst band (at least 10%) | at least 60% | at least 60% | at least 60% | limit; schematic, the divider counted every period at 1.6 times the band 7 top (6.720, 4.909, 9.139 GHz) |
| limit_margin with every wire load doubled (stretch) | at least 60% | at least 60% | at least 60% | limit, cwire = 0.3 fF |
| band switches on the running ring, 16 cases (no miss allowed) | 0 misses | 0 misses | 0 misses | limit; schematic |
| pump_net: net integral current error, worst of 32 seeds (at most 40%) | 18.42% | 20.97% | 27.87% | pump; schematic |
| pump_each: each pump's error, worst of 32 seeds (at most 20%) | 9.63% | 11.88% | 18.94% | pump; schematic |
| pump_net and pump_each with every wire load doubled (stretch) | 18.31%, 9.77% | 20.85%, 11.78% | 28.07%, 19.11% | pump, cwire = 0.3 fF; schematic |
| forced_level, forced_sink (at most 5 and 2.4 mV), forced_step (printed) | 0.409, 0.050, 117.03 mV | 0.329, 0.416, 135.84 mV | 0.550, 0.173, 99.75 mV | forced; schematic, no mismatch |
| ref_spur: reference spur in integer mode (at most -35 dBc) | -71.69 dBc | -75.88 dBc | -67.20 dBc | spur; schematic, ring K_VCO measured (signoff sim runs of the bench of commit 3e35cb9) |
| power: supply power at 4.0 GHz (at most 45 mW) | 1.125 mW | | | power; analog 0.698 mW schematic, logic 0.426 mW estimated from the synthesised netlist |
| bw_low, bw_high: least and greatest loop bandwidth (at least 3, at most 6 MHz) | 3.742, 5.109 MHz | 3.394, 5.392 MHz | 3.710, 4.372 MHz | model, worst of no mismatch and the highest and lowest net-current seeds |
| phase_margin: least over bands (at least 50 degrees) | 58.67 | 53.76 | 58.15 | model, same |
| settle: 2.0 to 4.0 GHz step either way, to 100 ppm (at most 2 us) | 0.798 us | 1.570 us | 0.750 us | model, same |
| jitter: 1 kHz to 100 MHz at 3.2 GHz (at most 12 ps, stretch 9) | 13.44 ps, missed | 14.80 ps, missed | 13.45 ps, missed | model budget, an estimate from .noise and impulse sensitivities |
| frac_spur: largest fractional spur at 3.2 GHz (stretch, at most -40 dBc) | -55.72 dBc | -58.67 dBc | -51.48 dBc | model |
| model_calibration: targets that calibration cannot place (project row, 0) | 0 | 0 | 0 | model |
| lock_typical and lock: locked frequency error at 3.2 GHz, N = 12.8 (at most 100 ppm) | 8.82 ppm | 27.63 ppm | 14.79 ppm | loop, settling run (fitted behavioural ring and divider; PFD, pumps, filter and bias on transistors; modulator RTL in d_cosim), worse of its last two windows |
| twin B less the base run: lag peak and last compare (right counts and sign, or the bench fails) | +277.1 to +258.2 ps | +282.1 to +262.9 ps | +238.0 to +210.0 ps | loop, every analog block on transistors |
| agreement: step_error_pct, model against transistors on a 1% reference step (at most 20%) | 4.53% (phase 4.53, vx 3.55) | 18.50% (phase 15.29, vx 18.50) | 6.03% (phase 5.30, vx 6.03) | loop, twin B less the base run against the model's answer |
| band and trim of the loop, from the logic's calibration in the model | band 4, trim 3 | band 6, trim 2 | band 2, trim 4 | loop, seed 17 |
| logic_bench, logic_cases, logic_reset (failures 0, x_outputs 0) | failures 0, 30 cases (1 listed miss), x_outputs 0 | | | logic (no SPICE corner) |

Figures not met, and every bench, cell and planted fault not built yet, are
listed in signoff/pending, which CI prints. Design failures met on the way,
with their causes and fixes, are in doc/notes/; the design review and its
rounds are in doc/design_review.rst. The doubled wire loads are reported in
doc/wire_loads.rst and the corner crossings in doc/crossings.rst.

Plots: doc/plots/tuning_tt.png (ring bench, tt, schematic),
doc/plots/phase_noise_tt.png (the jitter budget at tt, an estimate from
schematic sensitivities through the model's loop),
doc/plots/lock_transient_tt.png (the first loop's bench at tt, 2026-12-20,
before the split) and doc/plots/behav_fraction_step.png (behavioural bench,
not the schematic).

### The ring over temperature and supply

The first cut ran 17 to 38% faster at fixed codes between -40 C at 0.665 V
and 125 C at 0.735 V, mostly through the threshold of its voltage-to-current
converter and an offset current that followed the supply
(doc/notes/ring-drift-split.md). The offset is now one gate-source voltage
over a resistor, which falls as the part heats at the rate at which the
converter's current rises, and a resistor from vdd cancels the supply part.
The drift bench measures the rest at the four extremes of each process
corner (6.25, 6.27 and 8.44% at tt, ss and ff), runs the logic's band
choice at each extreme for every target from 2.0 to 4.0 GHz, and moves the
locked part to every other extreme. At ss the upper bands still drift about
4% between -40 C and 125 C at 0.665 V, so ring_room is missed there by 1.2%
(doc/notes/ring-band-drift.md). The bands are a thermometer bank of seven
capacitors 1.18 apart, decoded from band[2:0] inside the ring leaf.

### The loop bench

The loop at 3.2 GHz (N = 12.8) runs in two parts at every corner, as the
specification allows. The settling run has a behavioural ring and divider
fitted at that corner, with the PFD, pumps, filter and bias on transistors
and the modulator RTL in d_cosim. It starts about 1500 ppm and 250 ps from
lock and gives freq_error_ppm, the worse of two 30-cycle windows at its end.
The transistor runs then start in lock from the settling run's state, with
every analog block on transistors: a base run and a twin with the reference
1% faster for 20 cycles. The twin's divider counts must equal the base
run's, and its lag less the base run's must rise by about 1% of a period in
the first cycle and turn back before the end, or the bench fails.
step_error_pct compares that answer with the model's on the divider lag and
on vx, and takes the worse. A separate 20 ps phase twin was dropped in this
stage to keep CI within its CPU limit (doc/notes/loop-one-twin.md). The
loop runs at the band and trim that the logic's calibration chooses in the
model, with the pump currents and the threshold draws of the highest
net-current seed in the bias, PFD and pump leaves.

The whole transistor loop at tt, settling from 100 ps of extra lag, is the
make target `make loop-whole` (about 200 CPU minutes on one core, not run
in CI). Its last run (2026-12-21, tt, no mismatch, trim 3, with the first
cut's ring and the bench's earlier integration setting, trtol 1, from
before commit b7637b5) started the whole deck 100 ps past the settling
run's lag and came within -1.32 and -8.29 ppm in its two 30-cycle windows
(653 to 773 and 773 to 893 ns); 183 CPU minutes for 895 ns simulated, and
197 CPU minutes for the target. It was not run again on the new ring.

### CPU time

CPU minutes of each bench in the CI run of 5d6fb89, as the benches print
them (ngspice, Icarus and the scripts):

| Bench | tt | ss | ff | Runs in CI |
|---|---|---|---|---|
| ring (and again with cwire = 0.3 fF) | 1.78 (1.65) | 1.53 (1.29) | 2.23 (1.99) | 10.47 |
| drift | 2.51 | 2.68 | 2.49 | 7.68 |
| limit (and again with cwire = 0.3 fF) | 2.50 (2.28) | 2.30 (2.21) | 2.51 (2.38) | 14.17 |
| pump (and again with cwire = 0.3 fF) | 1.97 (2.00) | 1.99 (1.92) | 2.21 (2.02) | 12.11 |
| forced | 1.22 | 1.29 | 1.33 | 3.84 |
| spur | 0.67 | 0.72 | 0.67 | 2.06 |
| model | 5.02 | 4.87 | 5.34 | 15.23 |
| loop (settling run; align, base and twin) | 29.82 (5.55; 21.00) | 25.97 (5.55; 17.21) | 34.71 (6.20; 24.74) | 90.50 |
| logic (model runs in Icarus) | 2.41 | | | 2.41 |

The planted faults rerun the logic bench once, the model bench at every
corner and the pump bench at every corner (616 s of wall time), and the
tests, synthesis and builds take the rest. The whole CI run took 180.6 CPU
minutes (`/usr/bin/time` over `.ci/run`: 10732.5 s user and 105.7 s system)
and 44.4 minutes of wall time on 8 cores, against the project's limit of
200 CPU minutes. In that run the power bench stopped on a band choice made
from too short a ring window; its fix (the spur module's windows) was run
at tt on its own and takes 0.70 CPU minutes.

The CI run of commit d645358 on a clean clone with an empty HOME, which
holds that fix and the same loop bench, ended SIGNOFF OPEN with every row
of the table above as printed here (the loop's figures equal to the run of
5d6fb89 to the last digit), the planted faults 3 of 3, in 37.8 minutes of
wall time and 174.1 CPU minutes (10344.4 s user and 101.0 s system).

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
(doc/crossings.rst), `make loop-whole` and `make divider-check`.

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
