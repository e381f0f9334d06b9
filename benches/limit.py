#!/usr/bin/env python3
# Limit bench

import importlib.util
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import divider_check  # noqa: E402
from measure import signals, spice  # noqa: E402

# The model bench shares its file name with the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

KITCELLS = ROOT / "build" / "netlist" / "kitcells.spice"
DIVIDER = ROOT / "spice" / "divider.sp"
BIT_BUFFER = "BUFx2_ASAP7_75t_L"
CLOCK_BUFFER = "BUFx4_ASAP7_75t_L"

BANDS = 8

# Ring run. The ring starts in band 0 and steps up one band at a time, then
# switches between the band pairs below, each way at four quarters of a ring
# period. The divider's first cell is the ring's only load and divides by 2;
# its output clocks the band player, so every hold is a count of ring cycles.
FIRST_RATIO = 2
START_HOLD = 5
STAIR_HOLD = 3
CASE_HOLD = 1
PHASES = 4
# From band 7: down to 6, down to 1, up to 6, up to 7. Bands 1 and 6 carry
# 2.0 and 4.0 GHz at tt, and 6 and 7 are the pair with the highest tops.
SWITCH_CHAIN = (6, 1, 6, 7)
SKIP_EDGES = 2
# The ring takes about 1 ns to settle from its .ic start, so band 0 holds
# five first-cell periods and its window opens at 1 ns.
START_SKIP = 1.0e-9
START_SKIP_EDGES = 1
SWITCH_GROUP = 40e-12
RING_OPTIONS = "method=gear chgtol=1e-16 rshunt=1e10 vntol=1e-5 abstol=1e-10"
RING_XTRTOL = 7
RING_MAX_STEP = 5e-12
RING_FLOOR = 1.0e9
# The player raises done at the end of its program; the run stops once done passes this
DONE_LEVEL = 0.3

# Divider runs. Each run plays every sequence at one input frequency; the
# first starts at DIVIDER_FACTOR times the highest limited top, and a miss
# moves the next halfway down to the top in log frequency.
DIVIDER_FACTOR = 1.6
DIVIDER_TRIES = 3
DIRECTED = [7, 8, 7, 16, 15, 16, 7]
MASH = {"8.1": (8, 6554), "12.8": (12, 52429), "15.9": (15, 58982)}
MASH_SKIP = 80
MASH_LENGTH = 3
MASH_BOUNDARY = {"8.1": 8, "12.8": 16, "15.9": 16}
DIVIDER_START_RATIO = 8
DIVIDER_START_CYCLES = 12
DIVIDER_OPTIONS = "method=gear chgtol=1e-16 rshunt=1e10 vntol=1e-5 abstol=1e-10"
DIVIDER_XTRTOL = 7
DIVIDER_STEPS_PER_PERIOD = 8
SOURCE_OHMS = 200
SOURCE_FARADS = 2e-15
EDGE_FRACTION = 0.2


class BenchError(RuntimeError):
    pass


# Ring periods, tops and switches

def period_counts(clock_edges, divider_edges):
    """Clock rising edges in each period between consecutive divider rising edges."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if clock_edges.ndim != 1 or divider_edges.ndim != 1:
        raise signals.MeasureError("edge lists must be 1-D")
    if len(divider_edges) < 2:
        raise signals.MeasureError("period counts need at least two divider edges")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(divider_edges))):
        raise signals.MeasureError("edge times hold NaN or infinite values")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(divider_edges) <= 0):
        raise signals.MeasureError("edge times must increase")
    if divider_edges[0] < clock_edges[0] or divider_edges[-1] > clock_edges[-1]:
        raise signals.MeasureError("divider edges lie outside the clock edges")
    return np.diff(np.searchsorted(clock_edges, divider_edges)).astype(int)


def wrong_periods(counts, commanded):
    """Index, count and commanded ratio of every period whose count differs from its command."""
    counts = np.asarray(counts)
    commanded = np.asarray(commanded)
    if counts.shape != commanded.shape or counts.ndim != 1 or len(counts) == 0:
        raise signals.MeasureError(f"{counts.size} counts for {commanded.size} commanded ratios")
    return [(int(index), int(counts[index]), int(commanded[index]))
            for index in np.nonzero(counts != commanded)[0]]


def band_code(time, bits, vdd, at):
    """The band code that three bit waves carry at the given times; a bit between levels fails."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    code = np.zeros(len(at), dtype=int)
    for bit, wave in enumerate(bits):
        level = np.interp(at, time, wave)
        if np.any(np.abs(level - vdd / 2) < vdd / 4):
            raise signals.MeasureError(f"band bit {bit} is between levels at {at[np.abs(level - vdd / 2) < vdd / 4][0]:.6g} s")
        code |= (level > vdd / 2).astype(int) << bit
    return code


def band_switches(time, bits, vdd, group=SWITCH_GROUP):
    """Time, old and new code of each band change, bits crossing within group of each other taken as one."""
    crossings = np.sort(np.concatenate([signals.edges(time, wave, vdd / 2, edge)
                                        for wave in bits for edge in ("rise", "fall")]))
    switches = []
    index = 0
    while index < len(crossings):
        first = crossings[index]
        last = first
        while index + 1 < len(crossings) and crossings[index + 1] - last < group:
            index += 1
            last = crossings[index]
        before, after = band_code(time, bits, vdd, [first - group / 2, last + group / 2])
        if before != after:
            switches.append((float(first), int(before), int(after)))
        index += 1
    return switches


def check_program(switches, program):
    """Refuse a run whose band changes are not exactly the program's (band, hold, phase) entries."""
    played = [(old, new) for _, old, new in switches]
    wanted = [(program[index - 1][0], program[index][0]) for index in range(1, len(program))]
    if played != wanted:
        raise signals.MeasureError(f"the band changes {played[:6]} do not follow the program {wanted[:6]}")


def switch_phase(ring_edges, moment):
    """Where a switch falls in the ring period, 0 to 1 from a rising edge, over the period before it."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    index = np.searchsorted(ring_edges, moment, side="right")
    if index < 2:
        raise signals.MeasureError(f"no whole ring period before the switch at {moment:.6g} s")
    period = ring_edges[index - 1] - ring_edges[index - 2]
    if period <= 0:
        raise signals.MeasureError("ring edges must increase")
    return float((moment - ring_edges[index - 1]) / period)


def largest_gap(phases):
    """Largest circular gap between switch phases, in ring periods; a single phase leaves a gap of 1."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if len(phases) == 0:
        raise signals.MeasureError("no switch phases")
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    return float(gaps.max())


def band_top(ring_edges, start, end, skip=SKIP_EDGES):
    """Frequency of the ring from its rising edges after a switch at start, up to the next at end.

    The first skip edges are left out while the ring settles; at least three must remain."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    inside = ring_edges[(ring_edges > start) & (ring_edges < end)][skip:]
    if len(inside) < 3:
        raise signals.MeasureError(f"{len(inside)} settled ring edges from {start:.6g} to {end:.6g} s")
    return signals.frequency(inside)


def worst_margin(tops, divider_max):
    """Band and margin in percent of the band whose top lies closest to the divider's maximum."""
    if not tops:
        raise signals.MeasureError("no band tops")
    if not (divider_max > 0 and np.isfinite(divider_max)):
        raise signals.MeasureError(f"divider maximum {divider_max!r} is not a positive frequency")
    margins = {}
    for band, top in tops.items():
        if not (top > 0 and np.isfinite(top)):
            raise signals.MeasureError(f"band {band} top {top!r} is not a positive frequency")
        margins[band] = 100.0 * (divider_max / top - 1.0)
    band = min(margins, key=margins.get)
    return band, margins[band]


# Ring program

def ring_program():
    """(band, hold, phase) entries: band 0 to 7 in steps, then the switch chain at each phase.

    hold counts first-cell periods from the entry's switch to the next; phase
    is the quarter of the ring period at which the entry's switch falls."""
    program = [(0, START_HOLD, 0)]
    for band in range(1, BANDS):
        program.append((band, STAIR_HOLD, band % PHASES))
    for phase in range(PHASES):
        for band in SWITCH_CHAIN:
            program.append((band, CASE_HOLD, phase))
    return program


def switch_cases(program):
    """The (old, new) bands of every switch after the steps, each with the indices of its program entries."""
    cases = {}
    for index in range(BANDS, len(program)):
        cases.setdefault((program[index - 1][0], program[index][0]), []).append(index)
    return cases


BAND_PLAYER = """\
`timescale 1ps / 1ps

module band_player (
  input  logic       clock,
  output logic [2:0] band,
  output logic       done
);

  logic [2:0] bands  [0:${last}];
  logic [3:0] holds  [0:${last}];
  logic [1:0] phases [0:${last}];
  integer step = 0;
  integer left = 0;
  realtime previous = 0;
  realtime period = 0;

  initial begin
    $$readmemh("bands.hex", bands);
    $$readmemh("holds.hex", holds);
    $$readmemh("phases.hex", phases);
    band = bands[0];
    left = holds[0];
    done = 1'b0;
  end

  // Switch a chosen quarter of a ring period after the first cell's edge,
  // from the period of that cell's output just measured
  always @(posedge clock) begin
    period = $$realtime - previous;
    previous = $$realtime;
    left = left - 1;
    if (left == 0) begin
      if (step < ${last}) begin
        step = step + 1;
        left = holds[step];
        band <= #((phases[step] + 0.5) * period / (${ratio} * ${phases})) bands[step];
      end else
        done <= 1'b1;
    end
  end

endmodule
"""


def band_player(folder, program):
    folder.mkdir(parents=True, exist_ok=True)
    for name, column in (("bands", 0), ("holds", 1), ("phases", 2)):
        (folder / f"{name}.hex").write_text("".join(f"{entry[column]:x}\n" for entry in program))
    source = folder / "band_player.sv"
    source.write_text(string.Template(BAND_PLAYER).substitute(last=len(program) - 1, ratio=FIRST_RATIO,
                                                              phases=PHASES))
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "band_player", "-o",
                             str(folder / "band_player.vvp"), str(source)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the band player: {result.stderr.strip()}")


def ring_stop(program, slowest=RING_FLOOR):
    """A stop time by which the program has played at a ring frequency floor below every band and corner."""
    cycles = FIRST_RATIO * (sum(hold for _, hold, _ in program) + 2)
    return START_SKIP + cycles / slowest


def read_ring(path, stop):
    """The ring run's waves, which must end on the player's done signal before the stop time."""
    data = spice.read_wrdata(path, RING_NODES)
    time, done = data["time"], data["v(done)"]
    if done[-1] < DONE_LEVEL:
        raise signals.MeasureError(f"{path}: the band program had not played when the run ended at {time[-1]:.4g} s")
    if time[-1] >= stop * (1 - 1e-6):
        raise signals.MeasureError(f"{path}: the run reached its stop time {stop:.4g} s without ending on done")
    return data


RING_DECK = """\
* limit bench: ring tops and band switches
.include ${header}
.include ${netlist}
.include ${kitcells}
.options ${options}

vsupply vdd 0 {vdd}

* reference pad, 50 ohm source with 20 ps edges, into its route
${reference_source}
${reference_pad}

* bias leaf; the pump's reference input is stood in by a resistor at its voltage
${bias}
ricp icp 0 35k

* control at the supply, so the limiter holds the top
vcontrol vctrl 0 {vdd}

* ring and its only load, the divider's first cell dividing by 2
${ring}
${first_cell}

* band player clocked by the first cell, through kit buffers
aclock [first_out] [first_digital] clock_in
.model clock_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
aplayer [first_digital] [band2_d band1_d band0_d done_d] player
.model player d_cosim simulation="ivlng" delay=10p sim_args=["band_player.vvp"]
aoutput [band2_d band1_d band0_d done_d] [logic_band2 logic_band1 logic_band0 done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p
${band_buffers}

${bias_start}
.ic v(xring.p0)=0 v(xring.n0)={vdd} v(xring.p1)={vdd} v(xring.n1)=0
.ic v(xring.p2)=0 v(xring.n2)={vdd} v(xring.p3)={vdd} v(xring.n3)=0

.control
* XSPICE sets trtol to 1 for the whole deck; the control variable puts it back
set xtrtol=${xtrtol}
set wr_singlescale
set wr_vecnames
stop when v(done) > ${done_level}
tran 1p ${stop} 0 ${max_step}
wrdata ring.txt v(outp) v(outn) v(first_out) v(band0) v(band1) v(band2) v(done)
.endc
.end
"""

RING_NODES = ["v(outp)", "v(outn)", "v(first_out)", "v(band0)", "v(band1)", "v(band2)", "v(done)"]


def ring_deck(env, text, bias_start, stop):
    ring_nets = dict(vctrl="vctrl", band0="band0", band1="band1", band2="band2", ilim="ilim", iring="iring",
                     outp="outp", outn="outn", vdd="vdd", vss="0")
    first_nets = dict(fin="outp", fout="first_out", modin="vdd", modout="first_mod", p="0", vdd="vdd", vss="0")
    values = dict(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], kitcells=KITCELLS,
                  options=RING_OPTIONS, reference_source=model_bench.REFERENCE_SOURCE,
                  reference_pad=model_bench.reference_pad("ref"),
                  bias=model_bench.instance(text, "bias", "xbias", model_bench.bias_nets()),
                  ring=model_bench.instance(text, "ring", "xring", ring_nets),
                  first_cell=model_bench.instance(text, "div23_tspc", "xfirst", first_nets),
                  band_buffers="\n".join(f"xbuffer_band{bit} logic_band{bit} vdd 0 band{bit} {BIT_BUFFER}"
                                         for bit in range(3)),
                  bias_start=bias_start, done_level=DONE_LEVEL, xtrtol=RING_XTRTOL, stop=f"{stop:.6e}",
                  max_step=f"{RING_MAX_STEP:.3e}")
    return string.Template(RING_DECK).substitute(values)


def measure_ring(data, program, vdd):
    """Band tops from the steps, and the counts, phases and misses of the switches."""
    time = data["time"]
    ring = signals.edges(time, data["v(outp)"], vdd / 2, "rise")
    other = signals.edges(time, data["v(outn)"], vdd / 2, "rise")
    first = signals.edges(time, data["v(first_out)"], vdd / 2, "rise")
    if abs(len(other) - len(ring)) > 1:
        raise signals.MeasureError(f"outn made {len(other)} rising edges and outp {len(ring)}")
    bits = [data[f"v(band{bit})"] for bit in range(3)]
    switches = band_switches(time, bits, vdd)
    check_program(switches, program)
    starts = [START_SKIP] + [moment for moment, _, _ in switches]
    ends = [moment for moment, _, _ in switches] + [time[-1]]

    tops = {}
    for band in range(BANDS):
        tops[band] = band_top(ring, starts[band], ends[band], SKIP_EDGES if band else START_SKIP_EDGES)

    first = first[(first > START_SKIP) & (first < ring[-1])]
    counts = period_counts(ring, first)
    wrong = wrong_periods(counts, np.full(len(counts), FIRST_RATIO))
    phases = [switch_phase(ring, moment) for moment, _, _ in switches]

    misses = []
    for index, count, ratio in wrong:
        inside = [number for number, (moment, _, _) in enumerate(switches)
                  if first[index] - 1.0 / tops[BANDS - 1] <= moment < first[index + 1]]
        misses.append((index, count, ratio, inside))
    return tops, switches, phases, counts, misses


# Divider sequences

def crossing_excerpt(ratios, length, boundary, skip):
    """The first run of length ratios after skip that steps across boundary both ways (below it, at or above it)."""
    ratios = list(ratios)
    for start in range(skip, len(ratios) - length + 1):
        window = ratios[start:start + length]
        steps = list(zip(window, window[1:]))
        up = any(a < boundary <= b for a, b in steps)
        down = any(b < boundary <= a for a, b in steps)
        if up and down:
            return window
    raise BenchError(f"no {length} ratios after {skip} cross {boundary} both ways")


def divider_sequence(folder):
    """The start entry, the directed steps and an excerpt of the modulator's output at each N.

    The modulator's ratios come from an Icarus run of its RTL."""
    sequence = [DIVIDER_START_RATIO] + list(DIRECTED)
    parts = {"directed": list(DIRECTED)}
    for label, (integer, fraction) in MASH.items():
        ratios = divider_check.mash_ratios(folder / f"mash_{label}", integer, fraction, MASH_SKIP + 64)
        excerpt = crossing_excerpt(ratios, MASH_LENGTH, MASH_BOUNDARY[label], MASH_SKIP)
        parts[f"N = {label}"] = excerpt
        sequence += excerpt
    return sequence, parts


DIVIDER_DECK = """\
* limit bench: divider at ${frequency_ghz} GHz
.include ${header}
.include ${netlist}
.include ${kitcells}
.include ${divider}
.options ${options}

vsupply vdd 0 {vdd}

* input clock with real edges through a source resistance, its route and a kit buffer
vclock clock_source 0 pulse(0 {vdd} ${delay} ${edge} ${edge} ${width} ${period})
rclock clock_source clock_in ${source_ohms}
cclock clock_in 0 ${source_farads}
xclock clock_in vdd 0 fin ${clock_buffer}

xdiv fin fdiv r0 r1 r2 r3 e3 e4 vdd 0 divider

* The divider's latches find no operating point with the input at a rail
* (at 125 C), so the input starts at mid-supply.
.ic v(fin)={vdd/2}

* detector input on fdiv
xdetector fdiv vdd 0 fdiv_load ${bit_buffer}

* ratio from the player, clocked by fdiv, through kit buffers
ainput [fdiv] [fdiv_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
aplayer [fdiv_d] [r3_d r2_d r1_d r0_d e3_d e4_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d] player
.model player d_cosim simulation="ivlng" delay=10p sim_args=["player.vvp"]
aoutput [r3_d r2_d r1_d r0_d e3_d e4_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d]
+ [logic_r3 logic_r2 logic_r1 logic_r0 logic_e3 logic_e4 ratio4 ratio3 ratio2 ratio1 ratio0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p
${bit_buffers}

.control
set xtrtol=${xtrtol}
set wr_singlescale
set wr_vecnames
tran 1p ${stop} 0 ${max_step}
wrdata divider.txt ${nodes}
.endc
.end
"""

DIVIDER_NODES = ["v(fin)", "v(fdiv)"] + [f"v(ratio{bit})" for bit in range(5)]


def divider_deck(env, frequency, sequence):
    period = 1.0 / frequency
    edge = EDGE_FRACTION * period
    stop = (2 + DIVIDER_START_CYCLES + sum(sequence[1:]) + 2) * period
    values = dict(frequency_ghz=f"{frequency / 1e9:.3f}", header=env["SIGNOFF_HEADER"],
                  netlist=env["SIGNOFF_NETLIST"], kitcells=KITCELLS, divider=DIVIDER, options=DIVIDER_OPTIONS,
                  delay=f"{period:.6e}", edge=f"{edge:.6e}",
                  width=f"{period / 2 - edge:.6e}", period=f"{period:.6e}", source_ohms=SOURCE_OHMS,
                  source_farads=f"{SOURCE_FARADS:.3e}", clock_buffer=CLOCK_BUFFER, bit_buffer=BIT_BUFFER,
                  bit_buffers="\n".join(f"xbuffer_{bit} logic_{bit} vdd 0 {bit} {BIT_BUFFER}"
                                        for bit in divider_check.BITS),
                  xtrtol=DIVIDER_XTRTOL, stop=f"{stop:.6e}",
                  max_step=f"{period / DIVIDER_STEPS_PER_PERIOD:.4e}", nodes=" ".join(DIVIDER_NODES))
    return string.Template(DIVIDER_DECK).substitute(values), stop


def measure_divider(data, frequency, sequence, vdd):
    """Counted and commanded ratio of every period after the start entry, and the wrong ones."""
    time = data["time"]
    period = 1.0 / frequency
    fin = signals.edges(time, data["v(fin)"], vdd / 2, "rise")
    divider = signals.edges(time, data["v(fdiv)"], vdd / 2, "rise")
    divider = divider[(divider > fin[0]) & (divider < fin[-1] - period)]
    if len(divider) < len(sequence):
        raise signals.MeasureError(f"{len(divider)} divider edges at {frequency / 1e9:.3f} GHz, "
                                   f"{len(sequence)} expected")
    counts = period_counts(fin, divider)
    ratio_bits = [data[f"v(ratio{bit})"] for bit in range(5)]
    commanded = divider_check.commanded(time, ratio_bits, divider[1:] - 0.25 * period, vdd)
    played = [index for index in range(len(commanded) - len(sequence) + 2)
              if list(commanded[index:index + len(sequence) - 1]) == list(sequence[1:])]
    if not played:
        raise signals.MeasureError(f"the commanded ratios {list(commanded)} do not hold the sequence {sequence[1:]}")
    first = played[0]
    counts = counts[first:first + len(sequence) - 1]
    commanded = commanded[first:first + len(sequence) - 1]
    return counts, commanded, wrong_periods(counts, commanded)


# Runs

def simulate(env, name, deck, runs, note):
    """Run one deck in its own folder; a failed run fails the bench."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    try:
        _, cpu = spice.run(deck, folder, name)
    except spice.SimulationError as error:
        runs.add(name, error.cpu, " (failed)")
        raise
    runs.add(name, cpu, note)


def run_ring(env, text, bias_start, vdd, runs):
    program = ring_program()
    folder = Path(env["SIGNOFF_DIR"]) / "ring"
    band_player(folder, program)
    stop = ring_stop(program)
    deck = ring_deck(env, text, bias_start, stop)
    simulate(env, "ring", deck, runs, f", {len(program) - 1} switches")
    data = read_ring(folder / "ring.txt", stop)
    print(f"  ring run ended on done at {data['time'][-1] * 1e9:.2f} ns", flush=True)
    return program, measure_ring(data, program, vdd)


def run_divider(env, frequency, sequence, vdd, runs, name):
    folder = Path(env["SIGNOFF_DIR"]) / name
    divider_check.player(folder, sequence)
    deck, stop = divider_deck(env, frequency, sequence)
    simulate(env, name, deck, runs, f", {frequency / 1e9:.3f} GHz, {len(sequence) - 1} periods")
    data = spice.read_wrdata(folder / "divider.txt", DIVIDER_NODES)
    spice.check_end(data["time"], stop, folder / f"{name}.sp")
    return measure_divider(data, frequency, sequence, vdd)


def divider_search(env, top, sequence, vdd, runs):
    """Highest input frequency tried at which every period counted, and the lowest at which one did not."""
    frequency = DIVIDER_FACTOR * top
    failed = None
    for attempt in range(DIVIDER_TRIES):
        counts, commanded, wrong = run_divider(env, frequency, sequence, vdd, runs, f"divider{attempt}")
        print(f"  {frequency / 1e9:.3f} GHz: counts {' '.join(map(str, counts))}", flush=True)
        for index, count, ratio in wrong:
            print(f"  {frequency / 1e9:.3f} GHz: period {index} counted {count}, commanded {ratio}", flush=True)
        if not wrong:
            return frequency, failed
        failed = frequency
        frequency = float(np.sqrt(frequency * top))
    return None, failed


def main():
    env = model_bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    runs = model_bench.Runs()
    print(f"limit bench: corner {env['SIGNOFF_CORNER']}, vdd {vdd:g} V", flush=True)
    print("margin: 100 x (divider maximum / limited top - 1) in percent, for the band with the highest limited "
          "top; a limited top is the ring's frequency with vctrl at vdd, fed by the bias leaf and loaded by the "
          "divider's first cell", flush=True)
    text = model_bench.netlist_text(env)

    with runs.part("bias orbit"):
        print("bias leaf onto its orbit", flush=True)
        bias_start, _ = model_bench.settle_bias(env, text, runs)

    with runs.part("ring run"):
        print(f"ring at vctrl = vdd: bands 0 to 7 in steps, then {len(ring_program()) - BANDS} switches",
              flush=True)
        program, (tops, switches, phases, counts, misses) = run_ring(env, text, bias_start, vdd, runs)
    for band, top in tops.items():
        print(f"band {band}: limited top {top / 1e9:.3f} GHz", flush=True)

    cases = switch_cases(program)
    failed = False
    print(f"first cell counted {len(counts)} periods of {FIRST_RATIO} ring cycles from "
          f"{START_SKIP * 1e9:.1f} ns", flush=True)
    for (old, new), entries in cases.items():
        case_phases = [phases[index - 1] for index in entries]
        gap = largest_gap(case_phases)
        print(f"switch {old} to {new}: phases {' '.join(f'{value:.2f}' for value in sorted(case_phases))} "
              f"of a ring period, largest gap {gap:.2f}", flush=True)
        if gap >= 0.5:
            print(f"switch {old} to {new}: its instants do not spread over the ring period", flush=True)
            failed = True
    for index, count, ratio, inside in misses:
        names = ", ".join(f"{switches[number][1]} to {switches[number][2]} at "
                          f"{switches[number][0] * 1e9:.3f} ns" for number in inside) or "no switch"
        print(f"miss: first-cell period {index} held {count} ring cycles, commanded {ratio} ({names})", flush=True)

    with runs.part("divider runs"):
        sequence, parts = divider_sequence(Path(env["SIGNOFF_DIR"]))
        for label, ratios in parts.items():
            print(f"divider sequence, {label}: {' '.join(map(str, ratios))}", flush=True)
        top = max(tops.values())
        passed, over = divider_search(env, top, sequence, vdd, runs)
    if passed is None:
        raise BenchError(f"the divider miscounted at every input tried, down to {over / 1e9:.3f} GHz")
    bound = "a lower bound, every period counted" if over is None else f"miscounted at {over / 1e9:.3f} GHz"
    print(f"divider maximum taken as {passed / 1e9:.3f} GHz ({bound})", flush=True)

    band, margin = worst_margin(tops, passed)
    for number, top in tops.items():
        print(f"band {number}: margin {100 * (passed / top - 1):.1f} %", flush=True)
    total = runs.report("limit bench")
    for number, top in tops.items():
        print(f"top_band{number}_ghz = {top / 1e9:.4f}")
    print(f"divider_max_ghz = {passed / 1e9:.4f}")
    print(f"worst_band = {band}")
    print(f"margin_pct = {margin:.2f}")
    print(f"band_switch_cases = {len(switches) - (BANDS - 1)}")
    print(f"band_switch_misses = {len(misses)}")
    print(f"cpu_minutes = {total / 60:.3f}")
    if misses:
        raise BenchError(f"{len(misses)} first-cell periods miscounted around band switches")
    if failed:
        raise BenchError("a switch case did not spread its instants over the ring period")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_bench.BenchError, signals.MeasureError, spice.SimulationError) as error:
        sys.exit(f"limit bench failed: {error}")
