#!/usr/bin/env python3
# Divider count check

import argparse
import os
import string
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import signals, spice  # noqa: E402
from model import modulator  # noqa: E402

LIMITS = ROOT / "signoff" / "sinter_tile.limits.toml"
DIVIDER = ROOT / "spice" / "divider.sp"
LEAVES = [ROOT / "build" / "netlist" / "div23_tspc.spice", ROOT / "build" / "netlist" / "div23.spice"]
KITCELLS = ROOT / "build" / "netlist" / "kitcells.spice"
RATIO_MAP = ROOT / "rtl" / "ratio_map.sv"
FOLDER = ROOT / "build" / "divider_check"
BUFFER = "BUFx2_ASAP7_75t_L"
BITS = ("r0", "r1", "r2", "r3", "e3", "e4")
INTERNAL = ("xdiv.f1", "xdiv.f2", "xdiv.f3", "xdiv.mod2", "xdiv.mod3", "xdiv.mod4")

LOOP_INPUT = 3.2e9
# Limited ring top (band 7 with vctrl at vdd) from the ring bench at each corner
LIMITED_TOP = {"tt": 5.757e9, "ss": 4.559e9, "ff": 7.135e9}
EDGE_FRACTION = 0.15
SOURCE_OHMS = 50

# Sequences.  The loop's clock plays the modulator at N = 12.8 where it
# leaves its opening pattern, and the limited ring top plays directed steps
# across 7/8 and 15/16 and between the modulator's ratios.  With --full both
# inputs play every sequence.  The first entry only fills the start-up period.
DIRECTED = [7, 8, 7, 12, 16, 15, 16, 9, 16]
FULL_DIRECTED = [7, 8, 7, 8, 12, 16, 12, 16, 15, 16, 15, 16, 9, 16, 10, 14, 14, 10, 16]
MASH_INT, MASH_FRAC = 12, 52429
MASH_FROM, MASH_COUNT = 77, 9
START = 8
START_CYCLES = 5

# A cell clock that spends longer than this part of an input period between
# 10 and 90% of the supply is a race, even where the count survives it.
SLOW_EDGE_FRACTION = 0.3

OPTIONS = "method=gear rshunt=1e10 chgtol=1e-16"
STEPS_PER_PERIOD = 40

PLAYER = """\
`timescale 1ps / 1ps

module ratio_player (
  input  logic       fdiv,
  output logic [3:0] r,
  output logic       e3,
  output logic       e4,
  output logic [4:0] ratio
);

  logic [4:0] ratios [0:${length}];
  integer index = 0;

  initial $$readmemh("sequence.hex", ratios);

  // Step on the divider's rising edge, as the loop's logic does
  always @(posedge fdiv)
    if (index < ${length}) index <= index + 1;

  assign ratio = ratios[index];

  ratio_map map (.ratio(ratio), .r(r), .e3(e3), .e4(e4));

endmodule
"""

DECK = """\
* Divider count check, ${name}
.include ${header}
${leaves}
.include ${kitcells}
.include ${divider}

vsupply vdd 0 {vdd}

* input clock with real edges through a kit buffer
vclock clock_source 0 pulse(0 {vdd} ${delay} ${edge} ${edge} ${width} ${period})
rclock clock_source clock_in ${source_ohms}
xclock clock_in vdd 0 fin ${buffer}

xdiv fin fdiv r0 r1 r2 r3 e3 e4 vdd 0 divider

* detector input on fdiv
xdetector fdiv vdd 0 fdiv_load ${buffer}

* ratio from the player, clocked by fdiv, through kit buffers
ainput [fdiv] [fdiv_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
aplayer [fdiv_d] [r3_d r2_d r1_d r0_d e3_d e4_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d] player
.model player d_cosim simulation="ivlng" delay=10p sim_args=["player.vvp"]
aoutput [r3_d r2_d r1_d r0_d e3_d e4_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d]
+ [logic_r3 logic_r2 logic_r1 logic_r0 logic_e3 logic_e4 ratio4 ratio3 ratio2 ratio1 ratio0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p
${bit_buffers}

.options ${options}

.control
* XSPICE lowers trtol to 1 for the whole deck. Restore the default of 7,
* as in the decks without XSPICE, which halves the run time.
set xtrtol=7
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata ${data} ${nodes}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


# Corners and inputs

def corner_table(path=LIMITS):
    """Supply, temperature, models and scales of each corner of the limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise BenchError(f"cannot read the corners from {path}: {exc}") from None
    corners = {}
    for corner in table.get("corner", []):
        try:
            corners[corner["name"]] = {"process": corner["process"], "vdd": float(corner["vdd"]),
                                       "temp": float(corner["temp"]), "params": dict(corner["params"])}
        except (KeyError, TypeError, ValueError) as exc:
            raise BenchError(f"{path}: corner entry {corner} lacks {exc}") from None
    if not corners:
        raise BenchError(f"{path} holds no corner")
    return corners


def header_text(name, corner):
    """A header written as signoff writes it."""
    models = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "ngspice" / \
        f"7nm_{corner['process'].upper()}.pm"
    if not models.is_file():
        raise BenchError(f"no models for corner {name} at {models}")
    lines = [f"* {name}", f".include {models}", ".option seed=1 ", f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def header_vdd(text):
    """The supply that a header sets."""
    for line in text.splitlines():
        words = line.lower().replace("=", " ").split()
        if len(words) == 3 and words[:2] == [".param", "vdd"]:
            return float(words[2])
    raise BenchError("the header sets no vdd")


def inputs(name):
    """Input clocks of a corner: the loop's 3.2 GHz and the limited ring top."""
    if name not in LIMITED_TOP:
        raise BenchError(f"no limited ring top for corner {name}")
    return [("loop", LOOP_INPUT), ("top", LIMITED_TOP[name])]


# Sequences

def mash_ratios(folder, int_part, frac, count):
    """The modulator's first count ratios after reset, from an Icarus run of the RTL."""
    try:
        return modulator.rtl_ratios(folder, int_part, frac, count)
    except modulator.ModulatorError as error:
        raise BenchError(str(error)) from None


def sequences(folder, full=False):
    """The ratios that each input plays, the start-up entry first."""
    mash = mash_ratios(folder, MASH_INT, MASH_FRAC, MASH_FROM + MASH_COUNT)[MASH_FROM:]
    if full:
        return {"loop": [START] + FULL_DIRECTED + mash, "top": [START] + FULL_DIRECTED + mash}
    return {"loop": [START] + mash, "top": [START] + DIRECTED}


def player(folder, ratios):
    """The sequence player for d_cosim, compiled with the project's ratio map."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sequence.hex").write_text("".join(f"{ratio:x}\n" for ratio in ratios))
    source = folder / "ratio_player.sv"
    source.write_text(string.Template(PLAYER).substitute(length=len(ratios) - 1))
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "ratio_player", "-o",
                             str(folder / "player.vvp"), str(source), str(RATIO_MAP)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the player: {result.stderr.strip()}")


# Measurements

def commanded(time, ratio_bits, at, vdd):
    """The player's ratio read from its five output bits at the given times."""
    value = np.zeros(len(at), dtype=int)
    for bit, wave in enumerate(ratio_bits):
        level = np.interp(at, time, wave)
        if np.any(np.abs(level - vdd / 2) < vdd / 4):
            raise signals.MeasureError(f"ratio bit {bit} is between levels where it is read")
        value |= (level > vdd / 2).astype(int) << bit
    return value


def period_counts(fin_edges, divider_edges):
    """Input cycles in each period between consecutive divider rising edges."""
    return signals.cycle_counts(fin_edges, divider_edges, 4, 31)


def load_points(fin_edges, divider_edges):
    """The input edge after each divider edge, at which every cell reads its p and ext."""
    fin_edges = np.asarray(fin_edges, dtype=float)
    index = np.searchsorted(fin_edges, divider_edges, side="right")
    if np.any(index >= len(fin_edges)):
        raise signals.MeasureError("a divider edge has no input edge after it")
    return fin_edges[index]


def bit_margins(time, bit_waves, divider_edges, loads, vdd):
    """Time from the last ratio-bit crossing to the load point, in each period.

    A period whose bits do not move gets the whole span from its divider
    edge to its load point. A crossing between the load point and the next
    divider edge is refused, because a cell would read a changing bit."""
    crossings = np.sort(np.concatenate([np.concatenate([signals.edges(time, wave, vdd / 2, edge)
                                                        for edge in ("rise", "fall")])
                                        for wave in bit_waves]))
    margins = []
    for start, load, end in zip(divider_edges[:-1], loads[:-1], divider_edges[1:]):
        late = crossings[(crossings > load) & (crossings < end)]
        if len(late):
            raise signals.MeasureError(f"a ratio bit crossed at {late[0] * 1e9:.4f} ns, after the load point "
                                       f"at {load * 1e9:.4f} ns")
        inside = crossings[(crossings > start) & (crossings <= load)]
        margins.append(load - (inside[-1] if len(inside) else start))
    return np.array(margins)


def slowest_transition(time, value, vdd, after=0.0):
    """Longest time between 10 and 90% of the supply in a completed transition, and the largest runt.

    A runt leaves a rail and returns to it without reaching the other; its
    size is its furthest distance from that rail."""
    time, value = signals._waveform(time, value)
    keep = time >= after
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise signals.MeasureError("no waveform after the start")
    state = np.where(value < 0.1 * vdd, 0, np.where(value > 0.9 * vdd, 2, 1))
    slowest, runt = 0.0, 0.0
    index = 0
    while index < len(state):
        if state[index] != 1:
            index += 1
            continue
        end = index
        while end < len(state) and state[end] == 1:
            end += 1
        if index > 0 and end < len(state):
            before, after_state = state[index - 1], state[end]
            if before == after_state:
                span = value[index:end]
                runt = max(runt, span.max() if before == 0 else vdd - span.min())
            else:
                slowest = max(slowest, time[end] - time[index - 1])
        index = end
    return slowest, runt


def check_periods(counts, ratios, intended):
    """Periods whose count differs from the commanded ratio, and a failure if the sequence was not played."""
    counts = np.asarray(counts)
    ratios = np.asarray(ratios)
    if counts.shape != ratios.shape:
        raise signals.MeasureError(f"{len(counts)} counts for {len(ratios)} commanded ratios")
    intended = np.asarray(intended)
    played = any(np.array_equal(ratios[start:start + len(intended)], intended)
                 for start in range(len(ratios) - len(intended) + 1))
    if not played:
        raise signals.MeasureError(f"the commanded ratios {list(ratios)} do not hold the sequence {list(intended)}")
    return [(index, int(count), int(ratio)) for index, (count, ratio) in enumerate(zip(counts, ratios))
            if count != ratio]


# Runs

NODES = ["v(fin)", "v(fdiv)"] + [f"v({bit})" for bit in BITS] + [f"v(ratio{bit})" for bit in range(5)] \
    + [f"v({node})" for node in INTERNAL]


def read_run(path, stop):
    """The written waves of one deck, refused if a node is missing or the run ended early."""
    data = spice.read_wrdata(path, NODES)
    spice.check_end(data["time"], stop, path)
    return data


def deck_text(name, header, leaves, period, stop):
    edge = EDGE_FRACTION * period
    values = dict(name=name, header=header, leaves=leaves, kitcells=KITCELLS, divider=DIVIDER,
                  delay=f"{period:.6e}", edge=f"{edge:.6e}", width=f"{period / 2 - edge:.6e}",
                  period=f"{period:.6e}", source_ohms=SOURCE_OHMS, buffer=BUFFER,
                  bit_buffers="\n".join(f"xbuffer_{bit} logic_{bit} vdd 0 {bit} {BUFFER}" for bit in BITS),
                  options=OPTIONS, stop=f"{stop:.6e}", max_step=f"{period / STEPS_PER_PERIOD:.4e}",
                  data="divider.dat", nodes=" ".join(NODES))
    return string.Template(DECK).substitute(values)


def run_input(corner, label, frequency, header, leaves, ratios, folder):
    """One deck: a sequence at one input frequency."""
    name = f"{corner}_{label}"
    folder = folder / name
    player(folder, ratios)
    period = 1.0 / frequency
    stop = (1 + START_CYCLES + sum(ratios[1:]) + 2) * period
    text = deck_text(name, header, leaves, period, stop)
    print(f"  {name}: {frequency / 1e9:.3f} GHz input, {len(ratios) - 1} periods "
          f"({' '.join(map(str, ratios[1:]))}), {stop * 1e9:.1f} ns", flush=True)
    try:
        _, cpu = spice.run(text, folder, "divider")
    except spice.SimulationError as exc:
        print(f"  {name}: failed after {exc.cpu / 60:.2f} CPU minutes", flush=True)
        raise
    return name, frequency, ratios, read_run(folder / "divider.dat", stop), cpu


def measure(name, frequency, data, ratios, vdd):
    time = data["time"]
    period = 1.0 / frequency
    fin = signals.edges(time, data["v(fin)"], vdd / 2, "rise")
    divider = signals.edges(time, data["v(fdiv)"], vdd / 2, "rise")
    divider = divider[divider < fin[-1] - period]
    if len(divider) < len(ratios):
        raise BenchError(f"{name}: {len(divider)} divider edges, {len(ratios)} expected")
    counts = period_counts(fin, divider)
    loads = load_points(fin, divider)
    before_load = commanded(time, [data[f"v(ratio{bit})"] for bit in range(5)], loads[:-1] - 0.1 * period, vdd)
    before_end = commanded(time, [data[f"v(ratio{bit})"] for bit in range(5)], divider[1:] - 0.1 * period, vdd)
    if np.any(before_load != before_end):
        raise signals.MeasureError(f"{name}: the ratio changed inside a period")
    wrong = check_periods(counts, before_end, ratios[1:])
    margins = bit_margins(time, [data[f"v({bit})"] for bit in BITS], divider, loads, vdd)
    edges = [slowest_transition(time, data[f"v({node})"], vdd, after=divider[0]) for node in INTERNAL]
    slowest = max(edge for edge, _ in edges)
    runt = max(size for _, size in edges)
    for index, count, ratio in wrong:
        print(f"  {name}: period {index} at {divider[index] * 1e9:.3f} ns counted {count}, commanded {ratio}",
              flush=True)
    print(f"  {name}: {len(counts)} periods counted, {len(wrong)} wrong, counts {' '.join(map(str, counts))}",
          flush=True)
    return {"periods": len(counts), "miscounts": len(wrong), "load_margin_ps": margins.min() * 1e12,
            "slowest_edge_ps": slowest * 1e12, "slowest_edge_limit_ps": SLOW_EDGE_FRACTION * period * 1e12,
            "runt_mv": runt * 1e3}


def run_corner(name, header_path, leaves, folder, full=False):
    vdd = header_vdd(Path(header_path).read_text())
    print(f"divider check: corner {name}, vdd {vdd:g} V", flush=True)
    plan = sequences(folder, full)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run_input, name, label, frequency, header_path, leaves, plan[label], folder)
                for label, frequency in inputs(name)]
        runs = [job.result() for job in jobs]
    figures, cpu_total, failed = {}, 0.0, False
    for run_name, frequency, ratios, data, cpu in runs:
        cpu_total += cpu
        print(f"  {run_name}: {cpu / 60:.2f} CPU minutes", flush=True)
        result = measure(run_name, frequency, data, ratios, vdd)
        figures.update({f"{run_name}_{key}": value for key, value in result.items()})
        failed |= result["miscounts"] > 0 or result["slowest_edge_ps"] > result["slowest_edge_limit_ps"]
    figures[f"{name}_cpu_minutes"] = cpu_total / 60
    return figures, failed


def main():
    parser = argparse.ArgumentParser(description="Count every divider period against its commanded ratio.")
    parser.add_argument("--corner", action="append", help="corner to run (tt, ss, ff); every corner if none")
    parser.add_argument("--full", action="store_true", help="play every sequence at both inputs")
    arguments = parser.parse_args()
    failed = False
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            name = os.environ.get("SIGNOFF_CORNER")
            netlist = os.environ.get("SIGNOFF_NETLIST")
            folder = os.environ.get("SIGNOFF_DIR")
            if not (name and netlist and folder):
                raise BenchError("SIGNOFF_HEADER is set without SIGNOFF_CORNER, SIGNOFF_NETLIST and SIGNOFF_DIR")
            plan = [(name, Path(os.environ["SIGNOFF_HEADER"]), f".include {netlist}", Path(folder))]
        else:
            corners = corner_table()
            names = arguments.corner or list(corners)
            unknown = [name for name in names if name not in corners]
            if unknown:
                raise BenchError(f"unknown corner {', '.join(unknown)}")
            missing = [str(path) for path in LEAVES + [KITCELLS] if not path.is_file()]
            if missing:
                raise BenchError(f"missing netlist {', '.join(missing)}; run make netlist")
            leaves = "\n".join(f".include {path}" for path in LEAVES)
            plan = []
            for name in names:
                folder = FOLDER / name
                folder.mkdir(parents=True, exist_ok=True)
                header = folder / "header.spice"
                header.write_text(header_text(name, corners[name]))
                plan.append((name, header, leaves, folder))
        figures = {}
        for name, header, leaves, folder in plan:
            corner_figures, corner_failed = run_corner(name, header, leaves, folder, arguments.full)
            figures.update(corner_figures)
            failed |= corner_failed
        total = sum(value for key, value in figures.items() if key.endswith("_cpu_minutes"))
        figures["cpu_minutes"] = total
        for key, value in figures.items():
            print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    except (BenchError, signals.MeasureError, spice.SimulationError) as exc:
        print(f"divider check failed: {exc}", file=sys.stderr)
        return 1
    if failed:
        print("divider check failed: a period was miscounted or a cell clock was too slow", file=sys.stderr)
        return 1
    print("divider check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
