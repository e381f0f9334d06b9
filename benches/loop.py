#!/usr/bin/env python3
# Loop bench

import os
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import mismatch, signals, spice  # noqa: E402
from model import linear_loop  # noqa: E402

VVP = ROOT / "build" / "cosim" / "loop_logic.vvp"
TOP = ROOT / "spice" / "sinter_tile.sp"
DIVIDER = ROOT / "spice" / "divider.sp"
KITCELLS = ROOT / "build" / "netlist" / "kitcells.spice"
BEHAV = ROOT / "benches" / "behav"

REFERENCE_HZ = 250e6
FRAC_STEPS = 1 << 16
RATIO = 12.8
TRIM = 3
BUFFER = "BUFx2_ASAP7_75t_L"
RESET_END = 1.1e-9
TEST_SOURCE_OHMS = "1k"
# The ring's bias outputs go to its own input diodes, held here at a level
# near their gate voltage because the settling run has no transistor ring.
BIAS_OUTPUT_LEVEL = 0.35

# Settling run: behavioural ring and divider, the rest on transistors
START_PPM = 1500
START_LAG = 250e-12
LEAST_START_PPM = 1000
LEAST_START_LAG = 100e-12
SETTLE_ENABLE = 32e-9
SETTLE_LIMIT_PPM = 10
SETTLE_MARGIN = 1.25
SETTLE_LEAST = 350e-9
SETTLE_MOST = 500e-9
ESTIMATE_SPAN = 2e-6
SETTLE_AUX_DELAY = 4
# An 80 ps largest step saved about 7% of the settling deck's iterations but
# stopped at ff on the drift-compensated ring (doc/notes/loop-cpu-room.md).
SETTLE_MAX_STEP = 40e-12
START_WINDOW = 20e-9
FORCED_MARGIN = 2e-9
FORCED_STOP = 0.1e-9
# Two windows of WINDOW_CYCLES reference cycles end the run.  At N = 12.8 the
# modulator repeats a pattern only for its first 120 or so cycles after
# reset, so its phase wander cannot be fitted out as a pattern there.  The
# run instead ends where the linear loop, driven by the run's own divider
# counts, moves each window by less than MODULATOR_PPM, and the bench fails
# if the measured counts move it by MODULATOR_LIMIT_PPM or more
# (doc/notes/loop-modulator-wander.md).
WINDOW_CYCLES = 30
MODULATOR_PPM = 12
MODULATOR_LIMIT_PPM = 20
END_SEARCH = 20
LOOP_SPREAD = ((1.0, 1.0), (0.85, 0.8), (0.85, 1.25), (1.15, 0.8), (1.15, 1.25))
STEADY_PATTERNS = 40

# Transistor runs, started in lock
ALIGN_STOP = 8e-9
ALIGN_FROM = 4e-9
TWIN_B_STEP = 0.01
TWIN_B_CYCLES = 20
HALF_MARGIN = 0.3e-9
TRANSISTOR_MAX_STEP = 6.25e-12
TRANSISTOR_AUX_DELAY = 1
LAG_TOLERANCE = 5e-12

# Integration settings (doc/notes/loop-integration.md).  The settling run
# stopped with a time step too small at 59 and 238 ns with chgtol = 1e-15;
# the pump bench's looser tolerances with chgtol = 1e-16 ran it at 9.6 CPU
# minutes a simulated microsecond, against 16 before.
OPTIONS = "method=gear rshunt=1e10 chgtol=1e-15"
SETTLE_OPTIONS = "method=gear rshunt=1e10 chgtol=1e-16 reltol=2e-3 vntol=1e-5 abstol=1e-10"
TRANSISTOR_OPTIONS = "method=gear rshunt=1e10 chgtol=1e-16 vntol=1e-5 abstol=1e-10 klu"
# At ff the settling deck with the default solver stopped with a time step
# too small at one point (741.5 ns, 10 ps after a ring edge), and the same
# deck ran through with KLU or a 35 ps largest step. A settling deck that
# stops so runs once more with KLU, and says so
# (doc/notes/loop-settle-time-step.md).
SETTLE_RETRY_OPTIONS = SETTLE_OPTIONS + " klu"
TIME_STEP_TOO_SMALL = "Timestep too small"
# At ss (125 C) the whole deck without mismatch found no operating point with
# rshunt at 1e10, and did with 1e8; the divider's TSPC cell has nodes that
# float at DC. A corner whose start fails runs every transistor deck with
# these options, and says so (doc/notes/loop-whole-deck-shunt.md).
FALLBACK_OPTIONS = TRANSISTOR_OPTIONS.replace("rshunt=1e10", "rshunt=1e8")
# ngspice sets trtol to 1 in any deck with an XSPICE device and ignores
# .options trtol there, so these decks set the control variable xtrtol
# instead (doc/notes/loop-cpu.md).  KLU factors and solves the whole decks
# in a fifth less time than the default solver, on the same time points
# (doc/notes/loop-cpu-room.md).
SETTLE_XTRTOL = 2
TRANSISTOR_XTRTOL = 7
RING_OPTIONS = "method=gear rshunt=1e10 chgtol=1e-16"

BIAS_SETTLE = 600e-9
SETTLE_BUDGET = 8
TRANSISTOR_BUDGET = 30

# Own parameters: ring with its loop neighbours, every band at three levels
HOLD = 3e-9
HOLD_SETTLE = 1e-9
TABLE_MARGIN = 0.06
TABLE_STEP = 0.01

FRONT = """\
vsupply vdd 0 {vdd}

* reference pad, 50 ohm source with 20 ps edges, into its route
vreference ref_source 0 ${reference}
rreference ref_source ref 50
creference ref 0 10f
"""

LOGIC = """\
.model loop_logic_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["${vvp}" "+int_a=${int_part}" "+frac_a=${frac}" "+int_b=${int_part}"
+ "+frac_b=${frac}" "+aux_delay=${aux_delay}" "+prime=${prime}"]

* logic in d_cosim, reset pulse first
vreset rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0 1n 0 1.02n {vdd})
vselect ratio_select 0 0
vrestart aux_restart 0 0
${logic}
xbuffer_aux logic_aux vdd 0 aux_en ${buffer}

* detector enable and force switch from the bench, through kit buffers
venable enable_source 0 pwl(${enable})
xbuffer_enable enable_source vdd 0 pfd_en ${buffer}
vforce force_source 0 pwl(${force})
xbuffer_force force_source vdd 0 force_en ${buffer}

* level selector on the test input, driven through a real source
vtest test_source 0 ${test_level}
rtest test_source vtest ${test_ohms}

* register codes, held static for the run
${codes}
"""

BIAS_DECK = """\
* sinter-tile bias settling
.include ${header}
.include ${netlist}

""" + FRONT + """
${bias}
${bias_loads}
.options ${options}

.control
tran 1p ${stop} 0 20p
set wr_singlescale
set wr_vecnames
wrdata bias.dat ${nodes}
.endc
.end
"""

SETTLE_DECK = """\
* sinter-tile settling run, behavioural ring and divider
.include ${header}
.include ${netlist}
.include ${kitcells}
.include ${behav}/divider.sp
.include ${behav}/loop_logic.sp

${ring}
${cell}
""" + FRONT + "\n" + LOGIC + """
xtop ${top_nets} settle_tile

${bias_start}
.options ${options}

.control
set xtrtol=${xtrtol}
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref) v(fdiv) v(xtop.vc) v(xtop.vx) v(xtop.vctrl)
eprint xtop.ring_out > ring_events.txt
.endc
.end
"""

WHOLE_DECK = """\
* sinter-tile transistor loop
.include ${header}
.include ${netlist}
.include ${kitcells}
.include ${divider}
.include ${top}
.include ${behav}/loop_logic.sp

${cell}
""" + FRONT + "\n" + LOGIC + """
* logic's ratio through kit buffers
${ratio_buffers}
${bias_pad}
xtop ${top_nets} ${top_name}
cload clk_out 0 20f

.ic v(xtop.vc)=${vc} v(xtop.vx)=${vx} v(xtop.vctrl)=${vctrl}
${ring_start}
${bias_start}
${nodeset}
.options ${options}

.control
set xtrtol=${xtrtol}
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata ${data} v(clk_out) v(fdiv) v(ref) v(xtop.vctrl) v(xtop.vc) v(xtop.vx) v(ratio0) v(ratio1) v(ratio2) v(ratio3) v(ratio4)
.endc
.end
"""

RING_DECK = """\
* sinter-tile ring with its loop neighbours
.include ${header}
.include ${netlist}

""" + FRONT + """
${bias}
${bias_loads}
xring vctrl band0 band1 band2 ilim iring outp outn vdd 0 ring
xout outp outn vdd clk_out vdd 0 outbuf
cload clk_out 0 20f
${divider_load}

* control and band staircase
vcontrol vctrl 0 pwl(${control})
vband0 band0 0 pwl(${band0})
vband1 band1 0 pwl(${band1})
vband2 band2 0 pwl(${band2})

${ring_start}
${bias_start}
.options ${options}

.control
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(clk_out)
.endc
.end
"""

RING_NODES = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")
SEEDED_CELLS = ("bias", "pfd", "pump")
SETTLED = {}


class BenchError(RuntimeError):
    pass


class Runs:
    """CPU seconds of every ngspice run, printed as it finishes."""

    def __init__(self):
        self.items = []

    def add(self, name, cpu, note=""):
        self.items.append((name, cpu))
        print(f"  {name}: {cpu / 60:.2f} CPU minutes{note}", flush=True)

    def total(self):
        return sum(cpu for _, cpu in self.items)


def ratio_code(ratio):
    """Integer part and 16-bit fraction of a ratio of 8 to 16."""
    whole = int(np.floor(ratio))
    frac = int(round((ratio - whole) * FRAC_STEPS))
    if frac == FRAC_STEPS:
        whole, frac = whole + 1, 0
    if not 8 <= whole <= 16:
        raise ValueError(f"integer part {whole} is outside 8 to 16")
    return whole, frac


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff (make loop): {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: run make cosim first")
    return {name: os.environ[name] for name in names}


# Netlists

def included_files(env):
    """The leaf netlists that $SIGNOFF_NETLIST includes."""
    try:
        return mismatch.subckt_netlist_files(env["SIGNOFF_NETLIST"])
    except mismatch.MismatchError as error:
        raise BenchError(str(error)) from None


def logical_lines(text):
    """Lines of a SPICE text with continuations joined, comments left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def subcircuits(text):
    """Each .subckt of a text: its ports and its body lines."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = {"ports": [word for word in words[2:] if "=" not in word], "body": []}
        elif head.startswith(".ends"):
            name = None
        elif name:
            found[name]["body"].append(line)
    return found


def leaf_cells(env):
    cells = {}
    for path in included_files(env) + [DIVIDER]:
        cells.update(subcircuits(path.read_text()))
    return cells


def subcircuit_nets(cell):
    """Nets of a leaf's devices that are not its ports, in order of appearance."""
    ports, nets = set(cell["ports"]), []
    for line in cell["body"]:
        words = line.split()
        count = 4 if words[0][0] in "NnMm" else 2
        nets += [net for net in words[1:1 + count] if net not in ports and net not in nets and net != "0"]
    return nets


def top_cell():
    cells = subcircuits(TOP.read_text())
    if "sinter_tile" not in cells:
        raise BenchError(f"no .subckt sinter_tile in {TOP}")
    top = cells["sinter_tile"]
    instances = []
    for line in top["body"]:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] not in "xX":
            raise BenchError(f"{TOP}: the top holds more than instances: {line}")
        instances.append({"name": words[0], "nodes": words[1:-1], "cell": words[-1].lower(), "line": line})
    return top["ports"], instances


def connections(instance, cells):
    cell = cells.get(instance["cell"])
    if cell is None:
        raise BenchError(f"no .subckt {instance['cell']} for {instance['name']} of the top")
    if len(cell["ports"]) != len(instance["nodes"]):
        raise BenchError(f"{instance['name']} connects {len(instance['nodes'])} nets to the "
                         f"{len(cell['ports'])} ports of {instance['cell']}")
    return dict(zip(cell["ports"], instance["nodes"]))


def top_nets(ports):
    """The top's ports on the bench nets of the same name."""
    known = {"ref", "clk_out", "fdiv", "r0", "r1", "r2", "r3", "e3", "e4", "aux_en", "cal", "trim0", "trim1",
             "trim2", "band0", "band1", "band2", "pfd_en", "force_en", "sel0", "sel1", "vtest", "bias_en",
             "out_en", "vdd", "vss"}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise BenchError(f"the top has ports that the bench does not drive: {', '.join(unknown)}")
    return " ".join("0" if port == "vss" else port for port in ports)


def seeded_netlist(env, seed):
    """The leaf netlists with one seed's threshold draws in the cells of SEEDED_CELLS, or the corner's own netlist.

    The model carries a seed only through the pump currents that the pump
    bench measures on those cells, and its ring table has no mismatch, so the
    other leaves carry no draws (doc/notes/loop-ring-mismatch.md)."""
    if seed is None:
        return Path(env["SIGNOFF_NETLIST"])
    folder = Path(env["SIGNOFF_DIR"]) / f"netlist_seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    lines, seeded = [], set()
    for index, path in enumerate(included_files(env)):
        text = path.read_text()
        names = set(subcircuits(text)) & set(SEEDED_CELLS)
        if not names:
            lines.append(f'.include "{path}"')
            continue
        seeded |= names
        drawn = folder / f"{index}_{path.name}"
        drawn.write_text(mismatch.apply(text, seed))
        lines.append(f'.include "{drawn}"')
    missing = [cell for cell in SEEDED_CELLS if cell not in seeded]
    if missing:
        raise BenchError(f"no leaf netlist holds {', '.join(missing)} for the seed's draws")
    cells = folder / "cells.spice"
    cells.write_text("\n".join(lines) + "\n")
    return cells


def lpf_values(env):
    """R1, R2, C1, C2 and C3 of the filter leaf at this corner's scales."""
    cells = leaf_cells(env)
    if "lpf" not in cells:
        raise BenchError("no filter leaf (lpf) in the netlists")
    text = "\n".join(cells["lpf"]["body"])
    values = {}
    for name, nodes, unit, scale in (("r1", "vc vx", "k", "rscale"), ("r2", "vc vctrl", "k", "rscale"),
                                     ("c1", "vx vss", "p", "cscale"), ("c2", "vc vss", "p", "cscale"),
                                     ("c3", "vctrl vss", "p", "cscale")):
        match = re.search(rf"(?mi)^{name} {nodes} [rc]=\{{\s*([0-9.]+){unit}\s*\*\s*{scale}\s*\}}", text)
        if not match:
            raise BenchError(f"no {name.upper()} between {nodes} in the filter leaf")
        values[name] = float(match.group(1)) * {"k": 1e3, "p": 1e-12}[unit] * float(
            os.environ.get(f"SIGNOFF_{scale.upper()}", "1"))
    return values


# Deck pieces

def reference_pwl(edges, period):
    """PWL of a reference whose rising ramps start at the given times, 20 ps edges, half-period high."""
    points = ["0 0"]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + period
        half = (following - edge) / 2
        points += [f"{edge:.6e} 0", f"{edge + 20e-12:.6e} {{vdd}}",
                   f"{edge + half:.6e} {{vdd}}", f"{edge + half + 20e-12:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def grid_edges(first, period, stop):
    count = int(np.ceil((stop - first) / period)) + 1
    return list(first + period * np.arange(count))


def step_pwl(time, before, after):
    return f"0 {before} {time:.6e} {before} {time + 20e-12:.6e} {after}"


def codes(band, cal=0, trim=TRIM):
    levels = {"band0": band & 1, "band1": band >> 1 & 1, "band2": band >> 2 & 1,
              "trim0": trim & 1, "trim1": trim >> 1 & 1, "trim2": trim >> 2 & 1,
              "sel0": 1, "sel1": 1, "cal": cal, "bias_en": 1, "out_en": 1}
    return "\n".join(f"vcode_{net} {net} 0 {'{vdd}' if level else 0}" for net, level in levels.items())


def bias_line(cells):
    """The top's own bias instance, with loads on its current outputs, for a deck of the bias alone."""
    _, instances = top_cell()
    found = [instance for instance in instances if instance["cell"] == "bias"]
    if len(found) != 1:
        raise BenchError(f"the top holds {len(found)} bias instances")
    nets = connections(found[0], cells)
    line = " ".join([found[0]["name"]] + ["vdd" if node == "bias_en" else "0" if node == "vss" else node
                                           for node in found[0]["nodes"]] + ["bias"])
    loads = "\n".join(f"vload_{nets[port]} {nets[port]} 0 {BIAS_OUTPUT_LEVEL}" for port in ("icp", "ilim", "iring"))
    return found[0]["name"], line, loads, {port: nets[port] for port in ("vlo", "vmid", "vhi")}


def settled_bias(env, netlist, first_edge, prefix, runs):
    """.ic lines that start the bias leaf on its switching orbit, and its ladder levels.

    Its switched-capacitor reference settles over some hundred nanoseconds
    from the operating point, so the bias runs alone for BIAS_SETTLE, a whole
    number of reference periods, once for each netlist. A deck whose
    reference has another phase starts from the run's last period, at the
    moment when the run's next edge is as far off as the deck's first edge."""
    period = 1 / REFERENCE_HZ
    key = str(netlist)
    if key not in SETTLED:
        phase = first_edge % period
        cells = leaf_cells(env)
        name, line, loads, ladder = bias_line(cells)
        nets = subcircuit_nets(cells["bias"])
        nodes = [f"v({name}.{net})" for net in nets] + [f"v({net})" for net in ladder.values()]
        values = dict(header=env["SIGNOFF_HEADER"], netlist=netlist, bias=line, bias_loads=loads,
                      reference=reference_pwl(grid_edges(phase, period, BIAS_SETTLE), period),
                      options=OPTIONS, stop=f"{BIAS_SETTLE:.6e}", nodes=" ".join(nodes))
        run_name = f"bias_{phase * 1e12:.0f}ps"
        data = simulate(env, run_name, string.Template(BIAS_DECK).substitute(values), BIAS_SETTLE,
                        "bias.dat", nodes, runs)
        SETTLED[key] = {"phase": phase, "data": data, "name": name, "nets": nets, "ladder": ladder, "told": set()}
    run = SETTLED[key]
    name, nets, ladder = run["name"], run["nets"], run["ladder"]
    columns = [f"v({name}.{net})" for net in nets] + [f"v({net})" for net in ladder.values()]
    state, moment = orbit_state(run["data"], columns, run["phase"], first_edge, period, BIAS_SETTLE)
    if moment < BIAS_SETTLE and moment not in run["told"]:
        run["told"].add(moment)
        print(f"  bias state for a first reference edge at {first_edge * 1e9:.3f} ns: the bias run at "
              f"{moment * 1e9:.3f} ns", flush=True)
    start = "\n".join(f".ic v({prefix}.{net})={state[f'v({name}.{net})']:.6f}" for net in nets)
    levels = {level: state[f"v({net})"] for level, net in ladder.items()}
    return start, levels


def orbit_state(data, columns, phase, first_edge, period, stop):
    """Columns of a run with reference edges at phase + k period, read in its last period where the next edge
    comes first_edge (modulo a period) later, and that moment."""
    offset = (first_edge - phase) % period
    # a whole number of periods on, rounding can leave a femtosecond short of one
    if period - offset < 1e-15:
        offset = 0.0
    moment = stop - offset
    time = data["time"]
    if len(time) < 2 or time[0] > moment - period or time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the bias run does not cover its last period up to {stop * 1e9:.1f} ns")
    missing = [column for column in columns if column not in data]
    if missing:
        raise BenchError(f"the bias run holds no {', '.join(missing)}")
    return {column: float(np.interp(moment, time, data[column])) for column in columns}, moment


def simulate(env, name, text, stop, data_name, nodes, runs):
    """Run a deck in its own folder; a failed run fails the bench."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    try:
        _, cpu = spice.run(text, folder, name)
    except spice.SimulationError as error:
        runs.add(name, error.cpu, " (failed)")
        raise
    runs.add(name, cpu, f", {stop * 1e9:.3g} ns simulated")
    data = spice.read_wrdata(folder / data_name, nodes)
    spice.check_end(data["time"], stop, folder / f"{name}.sp")
    return data


def rising_edges(time, value, vdd, after=0.0, least=3, name="signal"):
    times = signals.edges(time, value, vdd / 2, "rise")
    times = times[times > after]
    if len(times) < least:
        raise signals.MeasureError(f"{name}: {len(times)} rising edges after {after * 1e9:.1f} ns, "
                                   f"{least} needed")
    return times


# Ring table and band choice

def table(params, band):
    grid = np.asarray(params["ring"]["vc"], dtype=float)
    frequency = np.asarray(params["ring"]["f"][band], dtype=float)
    if grid.ndim != 1 or frequency.shape != grid.shape or np.any(np.diff(grid) <= 0):
        raise BenchError(f"ring table of band {band} is malformed")
    return grid, frequency


def voltage_for(params, band, frequency):
    """Control voltage at which a band runs at frequency, from the rising part of its table."""
    grid, table_hz = table(params, band)
    rising = np.concatenate([[True], np.diff(table_hz) > 0])
    top = np.argmax(~rising) if not rising.all() else len(grid)
    if not table_hz[0] <= frequency <= table_hz[top - 1]:
        raise BenchError(f"band {band} does not reach {frequency / 1e9:.4f} GHz in its table")
    return float(np.interp(frequency, table_hz[:top], grid[:top]))


def choose_band(params, target):
    """Band whose locked vc lands nearest V_mid, among those that V_lo and V_hi bracket."""
    levels = params["levels"]
    candidates = []
    for band in range(len(params["ring"]["f"])):
        grid, table_hz = table(params, band)
        low, high = np.interp([levels["lo"], levels["hi"]], grid, table_hz)
        if low <= target <= high:
            vc = voltage_for(params, band, target)
            candidates.append((abs(vc - levels["mid"]), band, vc))
    if not candidates:
        raise BenchError(f"no band brackets {target / 1e9:.4f} GHz between V_lo and V_hi")
    _, band, vc = min(candidates)
    return band, vc


def log_slope(params, band, vc, span=0.01):
    """K_VCO/f of a band at vc, per volt."""
    grid, table_hz = table(params, band)
    low, high = np.interp([vc - span, vc + span], grid, table_hz)
    return float(np.log(high / low) / (2 * span))


def settle_estimate(params, band, vc, start_ppm, start_lag, limit_ppm):
    """Time for the linear loop to bring its 10-cycle frequency error within limit_ppm.

    The loop runs from start_ppm (frequency) and start_lag (divider behind
    the reference), with the table's K_VCO/f at vc and the pump currents
    and filter of params."""
    period = 1 / params["f_ref"]
    gain = log_slope(params, band, vc)
    pump = params["pump"]
    main = abs(float(np.interp(vc, pump["vc"], pump["main_up"])))
    auxiliary = abs(float(np.interp(vc, pump["vc"], pump["aux_up"])))
    r1, c1, c2, r2, c3 = (params["filter"][name] for name in ("r1", "c1", "c2", "r2", "c3"))
    system = np.array([[-(1 / r1 + 1 / r2) / c2, 1 / (r1 * c2), 1 / (r2 * c2), main / period / c2],
                       [1 / (r1 * c1), -1 / (r1 * c1), 0, -auxiliary / period / c1],
                       [1 / (r2 * c3), 0, -1 / (r2 * c3), 0],
                       [0, 0, -gain, 0]])
    step = expm(system * period)
    offset = start_ppm * 1e-6 / gain
    state = np.array([offset, offset, offset, start_lag])
    errors = []
    for _ in range(int(ESTIMATE_SPAN / period)):
        errors.append(gain * state[2] * 1e6)
        state = step @ state
    windows = np.convolve(errors, np.ones(10) / 10, mode="valid")
    outside = np.nonzero(np.abs(windows) > limit_ppm)[0]
    return (outside[-1] + 11) * period if len(outside) else 0.0


# Settling run

def ring_model(params, band, target):
    grid, table_hz = table(params, band)
    control = " ".join(f"{value:.5f}" for value in grid)
    frequency = " ".join(f"{value:.6e}" for value in table_hz)
    # d_osc times each half cycle from the control it sees at 3/4 of it, so
    # an RC of an eighth of a period moves that sample to the middle
    # (doc/notes/behavioural-vco-lag.md)
    return f"""\
* ring fitted to its table in band {band}
.subckt behav_ring vctrl out
bcontrol control 0 v = v(vctrl)
rdelay control control_late 1k
cdelay control_late 0 {0.125 / target / 1e3:.6e}
aosc control_late out ring_osc
.model ring_osc d_osc cntl_array=[{control}]
+ freq_array=[{frequency}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
.ends
"""


def settle_cell(cells):
    """The top with a behavioural ring and divider in place of the transistor ones."""
    ports, instances = top_cell()
    body = []
    for instance in instances:
        if instance["cell"] == "ring":
            nets = connections(instance, cells)
            body.append(f"xring {nets['vctrl']} ring_out behav_ring")
            body += [f"vload_{port} {nets[port]} {nets['vss']} {BIAS_OUTPUT_LEVEL}" for port in ("ilim", "iring")]
        elif instance["cell"] == "divider":
            nets = connections(instance, cells)
            ratio = " ".join(nets[port] for port in ("r0", "r1", "r2", "r3", "e3", "e4"))
            body += [f"xdiv ring_out divider_out {ratio} behav_divider count=7 vdd={{vdd}}",
                     "adivider [divider_out] [divider_drive] divider_bridge",
                     ".model divider_bridge dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
                     f"xbuffer_divider divider_drive {nets['vdd']} {nets['vss']} {nets['fdiv']} {BUFFER}"]
        elif instance["cell"] == "outbuf":
            nets = connections(instance, cells)
            body.append(f"rout {nets['clk_out']} {nets['vss']} 1meg")
        else:
            body.append(instance["line"])
    return "\n".join([".subckt settle_tile " + " ".join(ports)] + body + [".ends"])


def behavioural_divider(params, band, level, target, stop, folder, runs):
    """Ring and divider edges of the behavioural ring held at level, the behavioural divider and the modulator.

    These run event-driven in seconds, so the settling run's divider edges
    before its enable, and its divider counts to the end, come from here."""
    int_part, frac = ratio_code(RATIO)
    deck = string.Template("""\
* behavioural ring, divider and modulator of the settling run
.param vdd=${vdd}
.include ${behav}/divider.sp
.include ${behav}/loop_logic.sp
${ring}
.model loop_logic_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["${vvp}" "+int_a=${int_part}" "+frac_a=${frac}" "+int_b=${int_part}" "+frac_b=${frac}"]
vreset rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0 1n 0 1.02n {vdd})
vzero zero 0 0
vcontrol vctrl 0 ${level}
xring vctrl ring_out behav_ring
xdiv ring_out divider_out r0 r1 r2 r3 e3 e4 behav_divider count=7 vdd={vdd}
adivider [divider_out] [fdiv] divider_bridge
.model divider_bridge dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
xlogic fdiv zero rst_n zero zero r0 r1 r2 r3 e3 e4 aux ratio0 ratio1 ratio2 ratio3 ratio4 loop_logic vdd={vdd}
.control
tran 1p ${stop} 0 20p
set wr_singlescale
set wr_vecnames
wrdata divider.dat v(fdiv)
eprint ring_out > ring_events.txt
.endc
.end
""").substitute(vdd=params["vdd"], behav=BEHAV, ring=ring_model(params, band, target), vvp=VVP,
                int_part=int_part, frac=frac, level=f"{level:.6f}", stop=f"{stop:.6e}")
    folder = Path(folder) / "settle_divider"
    _, cpu = spice.run(deck, folder, "settle_divider")
    runs.add("settle_divider", cpu, f", {stop * 1e9:.0f} ns of the behavioural blocks alone")
    data = spice.read_wrdata(folder / "divider.dat", ["v(fdiv)"])
    spice.check_end(data["time"], stop, folder / "settle_divider.sp")
    ring = spice.rising(*spice.read_events(folder / "ring_events.txt"))
    divider = rising_edges(data["time"], data["v(fdiv)"], params["vdd"], RESET_END, 10, "behavioural divider")
    divider = divider[divider < ring[-1]]
    return ring, divider


def loop_values(params, band, vc, gain_scale=1.0, current_scale=1.0):
    """The linear loop of model/linear_loop.py at the lock point, from params."""
    pump = params["pump"]
    main = abs(float(np.interp(vc, pump["vc"], pump["main_up"])))
    auxiliary = abs(float(np.interp(vc, pump["vc"], pump["aux_up"])))
    values = {name: params["filter"][name] for name in ("r1", "c1", "c2", "r2", "c3")}
    trim = params.get("trim", TRIM)
    values.update(icp=main * params["trim_scale"][trim] / params["trim_scale"][TRIM] * current_scale,
                  alpha=auxiliary / main,
                  kvco_per_volt=log_slope(params, band, vc) * gain_scale)
    return values


def modulator_errors(counts, first, window_starts, params, band, vc):
    """Largest frequency error in ppm that the modulator's phase wander gives each window, over LOOP_SPREAD.

    counts[first:] are the divider's counts of successive reference cycles,
    which begin with a short repeating pattern (the modulator's first
    stretch after reset).  The linear loop starts on that pattern's orbit,
    repeated STEADY_PATTERNS times before first, and its ring phase at each
    reference edge is fitted over each window like the measured phase."""
    counts = np.asarray(counts, dtype=int)
    period = signals.pattern_period(counts[first:first + 15], longest=7)
    lead = np.tile(counts[first:first + period], STEADY_PATTERNS)
    sequence = np.concatenate([lead, counts[first:]])
    f_ref = params["f_ref"]
    times = np.arange(len(sequence)) / f_ref
    worst = np.zeros(len(window_starts))
    for gain_scale, current_scale in LOOP_SPREAD:
        values = loop_values(params, band, vc, gain_scale, current_scale)
        wander = linear_loop.vco_wander(sequence, f_ref, values)
        phase = (sequence.mean() - RATIO) * f_ref * times + wander
        for index, start in enumerate(window_starts):
            inside = slice(len(lead) + start - first, len(lead) + start - first + WINDOW_CYCLES)
            slope = np.polyfit(times[inside], phase[inside], 1)[0]
            worst[index] = max(worst[index], abs(slope / (RATIO * f_ref)) * 1e6)
    return worst


def settling_run(env, params, netlist, band, vc, runs):
    """Settle from START_PPM and START_LAG with the behavioural ring and divider."""
    period = 1 / params["f_ref"]
    target = params["f_ref"] * RATIO
    int_part, frac = ratio_code(RATIO)
    cells = leaf_cells(env)
    gain = log_slope(params, band, vc)
    level = voltage_for(params, band, target * (1 - START_PPM * 1e-6))
    settle = settle_estimate(params, band, vc, -START_PPM, START_LAG, SETTLE_LIMIT_PPM)
    length = min(max(SETTLE_MARGIN * settle, SETTLE_LEAST), SETTLE_MOST)
    print(f"settling run in band {band}: lock at vc {vc:.4f} V, K_VCO/f {gain:.3f} per volt; preset through the "
          f"test input at {level:.4f} V ({START_PPM} ppm slow); the linear loop settles within "
          f"{SETTLE_LIMIT_PPM} ppm in {settle * 1e9:.0f} ns", flush=True)

    # Divider edges and counts of the behavioural blocks alone
    longest = SETTLE_ENABLE + SETTLE_MOST + (2 * WINDOW_CYCLES + END_SEARCH + 4) * period
    ring, divider = behavioural_divider(params, band, level, target, longest, env["SIGNOFF_DIR"], runs)
    counts = signals.cycle_counts(ring, divider, 4, 31)
    before = divider[divider < SETTLE_ENABLE][-5:]
    offsets = signals.grid_offsets(before, period)
    first = (before[0] + offsets.mean() - START_LAG) % period
    first = first if first > 0.5e-9 else first + period
    edges = grid_edges(first, period, longest)
    enable_index = int(np.searchsorted(edges, SETTLE_ENABLE))
    enable = edges[enable_index] - period / 4
    # divider edge number (from reset, 0-based) paired with each reference edge
    pairing = int(np.argmin(np.abs(divider - edges[enable_index]))) - enable_index

    # End of the run where the modulator moves the windows least
    needed = int(np.searchsorted(edges, enable + length)) + 2 * WINDOW_CYCLES
    choice = None
    for end in range(needed, needed + END_SEARCH):
        starts = [end - 2 * WINDOW_CYCLES, end - WINDOW_CYCLES]
        worst = modulator_errors(counts, enable_index + pairing, [start + pairing for start in starts],
                                 params, band, vc)
        if choice is None or worst.max() < choice[1].max():
            choice = (end, worst)
        if worst.max() < MODULATOR_PPM:
            break
    end, worst = choice
    stop = edges[end] + period
    print(f"  the modulator's wander moves the windows ending at reference edge {end} by at most "
          + ", ".join(f"{value:.1f}" for value in worst) + " ppm in the linear loop", flush=True)

    bias_start, _ = settled_bias(env, netlist, first, "xtop.xbias", runs)
    values = dict(header=env["SIGNOFF_HEADER"], netlist=netlist, kitcells=KITCELLS, behav=BEHAV,
                  ring=ring_model(params, band, target), cell=settle_cell(cells),
                  reference=reference_pwl(edges[:end + 2], period), vvp=VVP, int_part=int_part,
                  frac=frac, aux_delay=SETTLE_AUX_DELAY, prime=0, buffer=BUFFER,
                  logic="xlogic fdiv ref rst_n ratio_select aux_restart r0 r1 r2 r3 e3 e4 logic_aux\n"
                        "+ ratio0 ratio1 ratio2 ratio3 ratio4 loop_logic vdd={vdd}",
                  enable=step_pwl(enable, 0, "{vdd}"), force=step_pwl(enable, "{vdd}", 0),
                  test_ohms=TEST_SOURCE_OHMS, codes=codes(band, trim=params.get("trim", TRIM)), top_nets=top_nets(top_cell()[0]),
                  bias_start=bias_start, options=SETTLE_OPTIONS, xtrtol=SETTLE_XTRTOL, max_step=f"{SETTLE_MAX_STEP:.3e}")
    nodes = ["v(ref)", "v(fdiv)", "v(xtop.vc)", "v(xtop.vx)", "v(xtop.vctrl)"]

    # Offset of the level buffer at the operating point of the same deck.
    # The filter starts from that operating point, because an .ic on vx
    # against the buffer set it ringing for tens of nanoseconds.
    forced = simulate(env, "settle_forced", string.Template(SETTLE_DECK).substitute(
        values, test_level=f"{level:.6f}", stop=f"{FORCED_STOP:.6e}").replace("settle.dat", "forced.dat"),
        FORCED_STOP, "forced.dat", nodes, runs)
    offset = float(forced["v(xtop.vx)"][0] - level)
    print(f"  the force switch holds vx {offset * 1e3:+.2f} mV from the test input at the operating point; the "
          f"test input is moved by as much the other way", flush=True)

    print(f"settle: detector enabled and force switch opened at {enable * 1e9:.2f} ns, run to "
          f"{stop * 1e9:.0f} ns", flush=True)
    data = settle_deck_run(env, values, level - offset, stop, nodes, runs)
    ring = spice.rising(*spice.read_events(Path(env["SIGNOFF_DIR"]) / "settle" / "ring_events.txt"))
    result = measure_settling(data, ring, edges[:end + 1], counts, params, band, vc, enable, enable_index,
                              enable_index + pairing, level)
    result.update(band=band, first=first)
    return result


def settle_deck_run(env, values, test_level, stop, nodes, runs):
    """The settling deck; one that stops with a time step too small runs once more with KLU."""
    def deck(options):
        return string.Template(SETTLE_DECK).substitute(values, options=options, test_level=f"{test_level:.6f}",
                                                       stop=f"{stop:.6e}")

    def distinct(data):
        data, dropped = spice.distinct_times(data)
        if dropped:
            print(f"  settle: {dropped} time points printed at the same time as the next were left out", flush=True)
        return data

    try:
        return distinct(simulate(env, "settle", deck(SETTLE_OPTIONS), stop, "settle.dat", nodes, runs))
    except spice.SimulationError as error:
        if TIME_STEP_TOO_SMALL not in str(error):
            raise
        moment = re.search(r"time = ([0-9.eE+-]+)", str(error))
        print(f"settle: the default solver stopped with a time step too small"
              + (f" at {float(moment.group(1)) * 1e9:.1f} ns" if moment else "")
              + "; the same deck runs again with KLU", flush=True)
    return distinct(simulate(env, "settle", deck(SETTLE_RETRY_OPTIONS), stop, "settle.dat", nodes, runs))


def pair_edges(reference, divider, name):
    """The divider edge nearest each reference edge; each within 2 ns of it."""
    if len(divider) < 2:
        raise signals.MeasureError(f"{name}: too few divider edges")
    index = np.clip(np.searchsorted(divider, reference), 1, len(divider) - 1)
    nearer = np.where(np.abs(divider[index - 1] - reference) < np.abs(divider[index] - reference), index - 1, index)
    if np.any(np.abs(divider[nearer] - reference) > 2e-9) or np.any(np.diff(nearer) != 1):
        raise signals.MeasureError(f"{name}: the divider edges do not pair one to one with the reference edges")
    return nearer


def measure_settling(data, ring, grid, counts, params, band, vc, enable, enable_index, first_count, level):
    """Start errors, the error in the two windows, and the state at the last compare."""
    vdd = params["vdd"]
    period = 1 / params["f_ref"]
    target = params["f_ref"] * RATIO
    reference = rising_edges(data["time"], data["v(ref)"], vdd, 0.0, len(grid), "settle reference")[:len(grid)]
    divider = rising_edges(data["time"], data["v(fdiv)"], vdd, RESET_END, 10, "settle divider")
    divider = divider[divider < ring[-1]]
    measured = signals.cycle_counts(ring, divider, 4, 31)
    common = min(len(measured), len(counts))
    if not np.array_equal(measured[:common], counts[:common]):
        raise BenchError("the settling run's divider counted otherwise than the behavioural blocks alone")
    pad = float(np.mean(reference - grid))
    end = len(reference) - 1
    starts = [end - 2 * WINDOW_CYCLES, end - WINDOW_CYCLES]
    number = pair_edges(reference[starts[0]:], divider, "settle")
    lag = divider[number] - reference[starts[0]:]

    # Start: ring frequency before the enable; mean lag of the pattern
    # before it against the mean lag of the last window
    before = ring[(ring > enable - START_WINDOW) & (ring < enable)]
    start_ppm = signals.ppm(signals.frequency(before), target)
    early = divider[pair_edges(reference[enable_index - 5:enable_index], divider, "settle")] - \
        reference[enable_index - 5:enable_index]
    start_lag = early.mean() - lag[WINDOW_CYCLES:].mean()
    held = float(np.interp(enable - FORCED_MARGIN, data["time"], data["v(xtop.vx)"]))
    print(f"start: vx held at {held:.5f} V for {level:.5f} V; ring {start_ppm:+.0f} ppm off the target before the enable, divider {early.mean() * 1e12:+.0f} ps "
          f"behind the reference over the pattern before it, {start_lag * 1e12:+.0f} ps from its mean lag in the "
          f"last window", flush=True)
    if abs(start_ppm) < LEAST_START_PPM or abs(start_lag) < LEAST_START_LAG:
        raise BenchError(f"the settling run started {start_ppm:+.0f} ppm and {start_lag * 1e12:+.0f} ps from "
                         f"lock, inside {LEAST_START_PPM} ppm or {LEAST_START_LAG * 1e12:.0f} ps")

    # Error in the two windows, and the modulator's share from the measured counts
    phase = signals.phase_at(ring, reference[starts[0]:end + 1])
    errors = signals.window_errors_phase(reference[starts[0]:end + 1], phase, target, reference[starts[0]],
                                         WINDOW_CYCLES * period, 2)
    pairing = number[0] - starts[0]
    share = modulator_errors(measured, first_count, [start + pairing for start in starts], params, band, vc)
    for start, error, part in zip(starts, errors, share):
        print(f"settle window {reference[start] * 1e9:.0f} to {(reference[start] + WINDOW_CYCLES * period) * 1e9:.0f}"
              f" ns: {error:+.2f} ppm (the modulator's wander in the linear loop: up to {part:.1f} ppm)", flush=True)
    if share.max() >= MODULATOR_LIMIT_PPM:
        raise BenchError(f"the modulator's wander moves a window by {share.max():.1f} ppm, "
                         f"{MODULATOR_LIMIT_PPM} ppm or more")

    # State just before the last compare, for the transistor runs
    last = reference[end] - period / 4
    state = {node: float(np.interp(last, data["time"], data[f"v(xtop.{node})"])) for node in ("vc", "vx", "vctrl")}
    print(f"settle end: before the last compare vc {state['vc']:.5f}, vx {state['vx']:.5f}, "
          f"vctrl {state['vctrl']:.5f} V, divider {lag[-1] * 1e12:+.1f} ps behind the reference", flush=True)
    return {"errors": errors, "start_ppm": start_ppm, "start_lag": start_lag, "state": state,
            "lag": float(lag[-1]), "edge_number": int(number[-1]), "first_count": first_count,
            "counts": measured, "pad": pad, "level": level}


# Own parameters, until the model bench provides them

def ring_staircase(env, netlist, segments, runs):
    """Output frequency of the ring with its neighbours in each (band, vctrl) segment."""
    vdd = float(env["SIGNOFF_VDD"])
    segments = [(0, segments[0][1])] + list(segments)
    control, bits = [], {0: [], 1: [], 2: []}
    for index, (band, level) in enumerate(segments):
        start = index * HOLD
        control.append(f"{start:.4e} {level:.6f} {start + HOLD - 20e-12:.4e} {level:.6f}")
        for bit in bits:
            value = f"{vdd * (band >> bit & 1):.4f}"
            bits[bit].append(f"{start:.4e} {value} {start + HOLD - 20e-12:.4e} {value}")
    stop = len(segments) * HOLD
    period = 1 / REFERENCE_HZ
    first = 1e-9
    cells = leaf_cells(env)
    _, line, loads, _ = bias_line(cells)
    bias_start, levels = settled_bias(env, netlist, first, line.split()[0], runs)
    ring_start = "\n".join(f".ic v(xring.{node})={0 if index % 4 in (0, 3) else '{vdd}'}"
                           for index, node in enumerate(RING_NODES))
    # the divider's first cell is its only load on the ring; the whole divider
    # found no operating point at ss with its later cells' latches
    first_cell = {"fin": "outp", "fout": "load_out", "modin": "vdd", "modout": "load_mod", "p": "0",
                  "vdd": "vdd", "vss": "0"}
    divider_load = "xload " + " ".join(first_cell[port] for port in cells["div23_tspc"]["ports"]) + " div23_tspc"
    values = dict(header=env["SIGNOFF_HEADER"], netlist=netlist, divider_load=divider_load, bias=line,
                  bias_loads="\n".join(load for load in loads.splitlines() if "ilim" not in load and "iring" not in load),
                  reference=reference_pwl(grid_edges(first, period, stop), period),
                  control=" ".join(control), band0=" ".join(bits[0]), band1=" ".join(bits[1]),
                  band2=" ".join(bits[2]), ring_start=ring_start, bias_start=bias_start,
                  options=RING_OPTIONS, stop=f"{stop:.6e}", max_step=f"{TRANSISTOR_MAX_STEP:.3e}")
    data = simulate(env, "ring", string.Template(RING_DECK).substitute(values), stop, "ring.dat",
                    ["v(clk_out)"], runs)
    edges = rising_edges(data["time"], data["v(clk_out)"], vdd, 0.0, 3, "ring output")
    frequencies = []
    for index in range(1, len(segments)):
        low, high = index * HOLD + HOLD_SETTLE, (index + 1) * HOLD
        frequencies.append(signals.frequency(edges[(edges > low) & (edges < high)]))
    return np.array(frequencies), levels


def own_params(env, netlist, runs):
    """The params that the loop bench needs, from its own ring run and the pump bench's currents.

    The divider's maximum input, the trim scale and the reset overlap are
    the plan's values, which the loop bench does not use."""
    vdd = float(env["SIGNOFF_VDD"])
    first = 1e-9
    cells = leaf_cells(env)
    _, line, _, _ = bias_line(cells)
    _, ladder = settled_bias(env, netlist, first, line.split()[0], runs)
    levels = {"lo": ladder["vlo"], "mid": ladder["vmid"], "hi": ladder["vhi"]}
    print(f"ladder levels: V_lo {levels['lo']:.4f}, V_mid {levels['mid']:.4f}, V_hi {levels['hi']:.4f} V", flush=True)
    points = (levels["lo"], levels["mid"], levels["hi"])
    print("ring with its loop neighbours, every band at the three levels", flush=True)
    frequencies, _ = ring_staircase(env, netlist, [(band, level) for band in range(8) for level in points], runs)
    grid_table = np.round(np.arange(points[0] - TABLE_MARGIN, points[2] + TABLE_MARGIN + 1e-9, TABLE_STEP), 4)
    rows = []
    for band in range(8):
        measured = frequencies[3 * band:3 * band + 3]
        if np.any(np.diff(measured) <= 0):
            raise BenchError(f"band {band}: the ring does not speed up with vctrl ({measured})")
        fit = np.polyfit(points, np.log(measured), 2)
        rows.append(list(np.exp(np.polyval(fit, grid_table))))
        print(f"  band {band}: " + ", ".join(f"{value / 1e9:.4f}" for value in measured) + " GHz", flush=True)
    # Pump currents at trim 3 with no mismatch, from the pump bench
    sys.path.insert(0, str(ROOT / "benches"))
    import pump as pump_bench

    print("pump currents with no mismatch, from the pump bench's measurement", flush=True)
    pump_runs = []
    measured = pump_bench.measure(env, [None], runs=pump_runs)[None]
    for name, cpu in pump_runs:
        runs.add(name, cpu)
    grid = sorted(measured)
    pump = {"vc": grid}
    pump.update({name: [abs(measured[level][name]) for level in grid]
                 for name in ("main_up", "main_dn", "aux_up", "aux_dn")})
    print("  " + ", ".join(f"{name} " + "/".join(f"{value * 1e6:.2f}" for value in pump[name]) + " uA"
                            for name in ("main_up", "main_dn", "aux_up", "aux_dn")) + " at vc " +
          ", ".join(f"{level:g}" for level in grid) + " V", flush=True)
    return {"corner": env["SIGNOFF_CORNER"], "vdd": vdd, "f_ref": REFERENCE_HZ,
            "ring": {"vc": list(grid_table), "f": rows}, "divider_fmax": 7.0e9, "pump": pump,
            "trim_scale": [1.116 ** (code - 3) for code in range(8)], "filter": lpf_values(env),
            "levels": levels, "pfd_reset_s": 60e-12, "seed": None}


# Transistor runs, started in lock

def ring_instance():
    _, instances = top_cell()
    found = [instance["name"] for instance in instances if instance["cell"] == "ring"]
    if len(found) != 1:
        raise BenchError(f"the top holds {len(found)} ring instances")
    return found[0]


BIAS_PAD = """
* the bias leaf's own reference pad, of the same kind, on the unstepped grid
vreference_bias ref_bias_source 0 ${reference}
rreference_bias ref_bias_source ref_bias 50
creference_bias ref_bias 0 10f
"""


def step_cell(cells):
    """The top with the bias leaf's reference on a port of its own (ref_bias).

    The bias leaf's currents follow the reference frequency through its
    switched capacitor, so a reference step that reached it would move the
    ring and the pumps as well as the detector."""
    ports, instances = top_cell()
    body = []
    for instance in instances:
        words = instance["line"].split()
        if instance["cell"] == "bias":
            nets = connections(instance, cells)
            if nets.get("ref") != "ref":
                raise BenchError("the bias leaf's ref port is not on the top's ref")
            words[1 + list(nets).index("ref")] = "ref_bias"
        body.append(" ".join(words))
    return "\n".join([".subckt step_tile " + " ".join(ports + ["ref_bias"])] + body + [".ends"])


def whole_deck(env, params, netlist, band, level, edges, enable, stop, prime, data_name, runs, bias_edges=None,
               nodeset="", options=TRANSISTOR_OPTIONS):
    """The whole transistor deck, the filter started at level, the detector enabled at enable.

    With bias_edges, the bias leaf takes its reference from a pad of its own
    with those edges, and the detector alone sees edges."""
    int_part, frac = ratio_code(RATIO)
    period = 1 / params["f_ref"]
    bias_start, _ = settled_bias(env, netlist, edges[0] if bias_edges is None else bias_edges[0], "xtop.xbias", runs)
    if bias_edges is None:
        split = dict(cell="", bias_pad="", top_name="sinter_tile", top_nets=top_nets(top_cell()[0]))
    else:
        split = dict(cell=step_cell(leaf_cells(env)), top_name="step_tile",
                     bias_pad=string.Template(BIAS_PAD).substitute(reference=reference_pwl(list(bias_edges), period)),
                     top_nets=top_nets(top_cell()[0]) + " ref_bias")
    ring = ring_instance()
    ring_start = "\n".join(f".ic v(xtop.{ring}.{node})={0 if index % 4 in (0, 3) else '{vdd}'}"
                           for index, node in enumerate(RING_NODES))
    ratio = ("r0", "r1", "r2", "r3", "e3", "e4")
    values = dict(header=env["SIGNOFF_HEADER"], netlist=netlist, kitcells=KITCELLS, divider=DIVIDER, top=TOP,
                  behav=BEHAV, reference=reference_pwl(list(edges), period), vvp=VVP, int_part=int_part,
                  frac=frac, aux_delay=TRANSISTOR_AUX_DELAY, prime=prime, buffer=BUFFER,
                  logic="xlogic fdiv ref rst_n ratio_select aux_restart " + " ".join(f"logic_{net}" for net in ratio)
                        + " logic_aux\n+ ratio0 ratio1 ratio2 ratio3 ratio4 loop_logic vdd={vdd}",
                  ratio_buffers="\n".join(f"xbuffer_{net} logic_{net} vdd 0 {net} {BUFFER}" for net in ratio),
                  enable=step_pwl(enable, 0, "{vdd}"), force="0 0", test_level=f"{level:.6f}",
                  test_ohms=TEST_SOURCE_OHMS, codes=codes(band, trim=params.get("trim", TRIM)),
                  vc=f"{level:.6f}", vx=f"{level:.6f}", vctrl=f"{level:.6f}",
                  ring_start=ring_start, bias_start=bias_start, options=options,
                  xtrtol=TRANSISTOR_XTRTOL, stop=f"{stop:.6e}",
                  max_step=f"{TRANSISTOR_MAX_STEP:.3e}", data=data_name, nodeset=nodeset, **split)
    return string.Template(WHOLE_DECK).substitute(values)


def initial_solution(log):
    """.nodeset lines from the table of node voltages that ngspice logs at the start of a transient."""
    lines = log.splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise signals.MeasureError("the log holds no initial transient solution") from None
    found, rows = [], 0
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            if rows:
                break
            continue
        if words[0] in ("Node", "----") or set(line.strip()) == {"-"}:
            continue
        if len(words) != 2:
            raise signals.MeasureError(f"unreadable line in the initial transient solution: {line.strip()}")
        try:
            value = float(words[1])
        except ValueError:
            raise signals.MeasureError(f"unreadable value in the initial transient solution: {line.strip()}") from None
        if not np.isfinite(value):
            raise signals.MeasureError(f"the initial transient solution holds {words[1]} at {words[0]}")
        rows += 1
        if "#" not in words[0]:
            found.append(f".nodeset v({words[0]})={value:.6g}")
    if not found:
        raise signals.MeasureError("the initial transient solution holds no node voltages")
    return "\n".join(found)


def nominal_start(env, netlist, text, runs):
    """The whole deck's starting point on the corner's netlist without mismatch, as .nodeset lines for netlist.

    At ss the operating point of the whole deck with seed 17's threshold draws
    failed from every start that ngspice tries, while the same deck without
    mismatch converged, and from its solution the seeded deck converged at once
    (doc/notes/loop-seeded-operating-point.md)."""
    nominal = Path(env["SIGNOFF_NETLIST"])
    if Path(netlist) == nominal:
        return ""
    include = f".include {netlist}\n"
    if text.count(include) != 1:
        raise BenchError("the whole deck does not include the seeded netlist exactly once")
    text = text.replace(include, f".include {nominal}\n")
    text = re.sub(r"(?s)\n\.control\n.*?\n\.endc\n", "\n.control\ntran 1p 1p\n.endc\n", text)
    name = "start_nominal"
    try:
        log, cpu = spice.run(text, Path(env["SIGNOFF_DIR"]) / name, name)
    except spice.SimulationError as error:
        runs.add(name, error.cpu, " (failed)")
        raise
    runs.add(name, cpu, ", operating point without mismatch")
    return initial_solution(log)


WHOLE_NODES = ["v(clk_out)", "v(fdiv)", "v(ref)", "v(xtop.vctrl)", "v(xtop.vc)", "v(xtop.vx)",
               "v(ratio0)", "v(ratio1)", "v(ratio2)", "v(ratio3)", "v(ratio4)"]


def commanded(data, times, vdd):
    """The modulator's ratio output, decoded at the given times."""
    bits = [np.interp(times, data["time"], data[f"v(ratio{bit})"]) for bit in range(5)]
    if any(np.any(np.abs(value - vdd / 2) < vdd / 4) for value in bits):
        raise signals.MeasureError("a ratio bit is between levels where it is read")
    return sum((value > vdd / 2).astype(int) << bit for bit, value in enumerate(bits))


def divider_check(data, vdd, after, name):
    """Divider edges after a time, their counts, and a failure for any count the modulator did not command.

    The ratio that the modulator sets after one divider edge is the count of
    the period that edge starts (spice/divider.sp), so it is read 1 ns after it."""
    clock = rising_edges(data["time"], data["v(clk_out)"], vdd, 0.0, 3, f"{name} output")
    divider = rising_edges(data["time"], data["v(fdiv)"], vdd, after, 2, f"{name} divider")
    divider = divider[divider < clock[-1]]
    counts = signals.cycle_counts(clock, divider, 4, 31)
    ratios = commanded(data, divider[:-1] + 1e-9, vdd)
    wrong = np.nonzero(counts != ratios)[0]
    if len(wrong):
        raise BenchError(f"{name}: the divider counted {counts[wrong[0]]} where the modulator commanded "
                         f"{ratios[wrong[0]]}, period {wrong[0]} after {after * 1e9:.2f} ns")
    return divider, counts


def align_run(env, params, netlist, band, settle, level, prime, runs, own_pad=True):
    """Divider edges and ring frequency of the whole deck with the detector held off and the filter at level.

    own_pad puts the bias leaf on its own reference pad, as in the base run and its twin."""
    period = 1 / params["f_ref"]
    edges = grid_edges(settle["first"], period, ALIGN_STOP)
    arguments = (env, params, netlist, band, level, edges, 2 * ALIGN_STOP, ALIGN_STOP, prime, "align.dat", runs,
                 edges if own_pad else None)
    options = TRANSISTOR_OPTIONS
    try:
        nodeset = nominal_start(env, netlist, whole_deck(*arguments), runs)
    except spice.SimulationError:
        options = FALLBACK_OPTIONS
        print("  the whole deck without mismatch found no operating point with rshunt 1e10, so every transistor "
              "deck at this corner runs with rshunt 1e8 (10 nA a volt on each node)", flush=True)
        nodeset = nominal_start(env, netlist, whole_deck(*arguments, options=options), runs)
    data = simulate(env, "align", whole_deck(*arguments, nodeset=nodeset, options=options), ALIGN_STOP, "align.dat",
                    WHOLE_NODES, runs)
    vdd = params["vdd"]
    divider = rising_edges(data["time"], data["v(fdiv)"], vdd, RESET_END - 0.1e-9, 2, "align divider")
    priming_end = 1.02e-9 + prime * 0.2e-12 + 20e-12
    if np.any((divider > 1.0e-9) & (divider < priming_end)):
        raise BenchError("a divider edge came while the modulator was being primed")
    divider = divider[divider > priming_end]
    clock = rising_edges(data["time"], data["v(clk_out)"], vdd, 0.0, 3, "align output")
    count = signals.cycle_counts(clock, divider[:2], 4, 31)[0]
    late = clock[clock > ALIGN_FROM]
    error = signals.ppm(signals.frequency(late), params["f_ref"] * RATIO)
    print(f"  align: divider edges at {divider[0] * 1e9:.3f} and {divider[1] * 1e9:.3f} ns ({count} cycles), "
          f"ring {error:+.0f} ppm off the target from {late[0] * 1e9:.1f} ns with the filter at {level:.5f} V",
          flush=True)
    return divider[:2], count, error, nodeset, options


def transistor_runs(env, params, netlist, band, settle, runs):
    """Base run in lock and its twin (reference 1% faster from the first compare), in parallel.

    The bias leaf keeps the base run's reference in every run, so each
    twin's difference from the base run is the loop's own answer. The filter starts at the settling run's vx, moved by the ring's own
    error there (the behavioural ring's table is a fit), and the modulator
    is primed so that the second divider edge continues the settling run's
    last compare, which the reference meets with that compare's lag."""
    period = 1 / params["f_ref"]
    prime = settle["edge_number"] - 2
    level = settle["state"]["vx"]
    print(f"whole transistor deck from the settling run's state, modulator primed {prime} steps", flush=True)
    divider, count, error, nodeset, options = align_run(env, params, netlist, band, settle, level, prime, runs)
    if count != settle["counts"][prime + 1]:
        raise BenchError(f"the whole deck's first divider period counted {count}, the settling run's "
                         f"{settle['counts'][prime + 1]}")
    slope = log_slope(params, band, level)
    level -= error * 1e-6 / slope
    compare = divider[1] * (1 + error * 1e-6) - settle["lag"]
    source = compare - settle["pad"]
    enable = source - period / 4
    if enable < RESET_END + 0.2e-9:
        raise BenchError(f"the first compare at {compare * 1e9:.2f} ns leaves no room for the enable")
    first = source - period * np.floor((source - 0.3e-9) / period)
    base_stop = compare + (TWIN_B_CYCLES + 0.5) * period + HALF_MARGIN
    grid = np.array(grid_edges(first, period, base_stop))
    index = int(np.argmin(np.abs(grid - source)))
    stepped = grid.copy()
    stepped[index:] = source + np.arange(len(grid) - index) * period / (1 + TWIN_B_STEP)
    settled_bias(env, netlist, first, "xtop.xbias", runs)
    print(f"base run and twin: filter from {level:.5f} V, detector enabled at {enable * 1e9:.2f} ns, first compare "
          f"at {compare * 1e9:.2f} ns with the divider {settle['lag'] * 1e12:+.1f} ps behind; twin B reference "
          f"{TWIN_B_STEP * 100:.0f}% faster from that compare, both to {base_stop * 1e9:.1f} ns", flush=True)
    decks = {"base": (grid, base_stop), "twin_b": (stepped, base_stop)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, env, name,
                                     whole_deck(env, params, netlist, band, level, edges, enable, stop, prime,
                                                f"{name}.dat", runs, grid, nodeset, options),
                                     stop, f"{name}.dat", WHOLE_NODES, runs)
                   for name, (edges, stop) in decks.items()}
        data = {name: future.result() for name, future in futures.items()}
    return data, compare


def run_compares(data, vdd, compare, cycles, name):
    """Reference edges of the first cycles compares from compare, with their divider counts and lags."""
    reference = rising_edges(data["time"], data["v(ref)"], vdd, compare - 0.5e-9, cycles, f"{name} reference")
    reference = reference[:cycles]
    divider, counts = divider_check(data, vdd, compare - 2.2e-9, name)
    index = pair_edges(reference, divider, name)
    return reference, counts[index[:-1]], divider[index] - reference


def quiet_vx(data, vdd, reference):
    """vx at the reference's falling edge after each rising edge, half a period on, where the pumps are quiet."""
    falling = signals.edges(data["time"], data["v(ref)"], vdd / 2, "fall")
    halves = signals.following(reference, falling, 0.75 / REFERENCE_HZ)
    return np.interp(halves, data["time"], data["v(xtop.vx)"])


def judge_correction(difference, step_s):
    """Fail unless the twin falls behind the base run with the step's sign and the loop then turns that lag back.

    A reference faster by a fraction makes the divider fall behind by about
    that fraction of a period at the first compare after the step. The lag
    must then peak before the last three compares, whose mean lies below the
    peak by more than LAG_TOLERANCE, as an open loop or a loop of the wrong
    sign would only grow."""
    difference = np.asarray(difference, dtype=float)
    if len(difference) < 6:
        raise BenchError(f"the twin gave {len(difference)} compares, too few to judge its correction")
    if not 0.5 * step_s < difference[1] < 1.5 * step_s:
        raise BenchError(f"the twin's lag after the first cycle is {difference[1] * 1e12:+.1f} ps, not about "
                         f"{step_s * 1e12:+.1f} ps")
    peak = int(np.argmax(difference))
    settled = float(np.mean(difference[-3:]))
    if peak >= len(difference) - 3 or not settled < difference[peak] - LAG_TOLERANCE:
        raise BenchError(f"the loop did not turn the twin's lag back within {len(difference) - 1} cycles (peak "
                         f"{difference[peak] * 1e12:+.1f} ps at compare {peak}, last three {settled * 1e12:+.1f} ps)")


def twin_b_answer(data, vdd, compare):
    """Twin B less the base run: divider lag at the step's compare and each of the TWIN_B_CYCLES after it, and vx
    half a period after each."""
    base_reference, base_counts, base_lag = run_compares(data["base"], vdd, compare, TWIN_B_CYCLES + 1, "base")
    reference, counts, lag = run_compares(data["twin_b"], vdd, compare, TWIN_B_CYCLES + 1, "twin_b")
    if not np.array_equal(counts, base_counts):
        raise BenchError(f"twin B counted {list(counts)}, the base run {list(base_counts)}")
    answer = {"phase": lag - base_lag,
              "vx": quiet_vx(data["twin_b"], vdd, reference) - quiet_vx(data["base"], vdd, base_reference)}
    print("twin B less the base run, divider lag (ps): "
          + " ".join(f"{value * 1e12:+.1f}" for value in answer["phase"]), flush=True)
    print("twin B less the base run, vx half a period after the compare (mV): "
          + " ".join(f"{value * 1e3:+.3f}" for value in answer["vx"]), flush=True)
    judge_correction(answer["phase"], TWIN_B_STEP / REFERENCE_HZ)
    print(f"twin B: counts as commanded and equal to the base run's over {TWIN_B_CYCLES} cycles; the lag rose to "
          f"{np.max(answer['phase']) * 1e12:+.1f} ps and the loop turned it back to "
          f"{answer['phase'][-1] * 1e12:+.1f} ps", flush=True)
    return answer


# Agreement with the model

def agreement(params, band, answer, folder):
    """Phase and vx errors of twin B's answer against the model's answer to the same step, in percent.

    Each is the largest difference over the TWIN_B_CYCLES compares after the
    step, as a percentage of the transistor answer's peak there."""
    from model import sim

    scenario = {"name": "reference_step", "ratio": RATIO, "band": band, "trim": params.get("trim", TRIM), "step": TWIN_B_STEP,
                "cycles": TWIN_B_CYCLES + 1}
    result = sim.run(params, scenario, Path(folder) / "model")
    model = {"phase": np.asarray(result["delta_phase_s"], dtype=float), "vx": np.asarray(result["delta_vx"], dtype=float)}
    print("model, stepped less base run, divider lag (ps): "
          + " ".join(f"{value * 1e12:+.1f}" for value in model["phase"]), flush=True)
    print("model, stepped less base run, vx half a period after the compare (mV): "
          + " ".join(f"{value * 1e3:+.3f}" for value in model["vx"]), flush=True)
    errors = {key: signals.step_error_pct(answer[key][1:], model[key][1:]) for key in ("phase", "vx")}
    print(f"agreement over the {TWIN_B_CYCLES} compares after the step, the largest difference as a percentage of "
          f"the transistor answer's peak: phase {errors['phase']:.1f}%, vx {errors['vx']:.1f}% "
          f"(model run {result['cpu_s']:.1f} CPU seconds)", flush=True)
    return errors


def cpu_report(runs):
    total = sum(cpu for _, cpu in runs.items)
    settle = sum(cpu for name, cpu in runs.items if name == "settle")
    transistor = sum(cpu for name, cpu in runs.items if name in ("align", "base", "twin_b"))
    print("CPU minutes by run: " + ", ".join(f"{name} {cpu / 60:.2f}" for name, cpu in runs.items), flush=True)
    print(f"CPU minutes: settling run {settle / 60:.2f} (budget {SETTLE_BUDGET}), align run, base run and twin "
          f"{transistor / 60:.2f} (budget {TRANSISTOR_BUDGET}), preparation {(total - settle - transistor) / 60:.2f}, "
          f"all {total / 60:.2f}", flush=True)
    for name, used, budget in (("settling run", settle, SETTLE_BUDGET), ("align run, base run and twin", transistor,
                                                                          TRANSISTOR_BUDGET)):
        if used > budget * 60:
            print(f"the {name} used more than its {budget} CPU minutes", flush=True)


def run(env, params, runs):
    """The loop bench on params: settling run, transistor runs and agreement.

    runs (a Runs, or the model bench's own) collects the CPU seconds of every ngspice run."""
    env = dict(env)
    env.setdefault("SIGNOFF_VDD", str(params["vdd"]))
    target = params["f_ref"] * RATIO
    band, vc = choose_band(params, target)
    chosen = params.get("codes")
    if chosen:
        # Run at the logic's own codes when its calibration has placed them
        if chosen["band"] != band:
            print(f"the logic's calibration chose band {chosen['band']}, where the table's nearest to V_mid is "
                  f"band {band}", flush=True)
        band = chosen["band"]
        vc = voltage_for(params, band, target)
        params = dict(params, trim=chosen["trim"])
    seed = params.get("seed")
    netlist = seeded_netlist(env, seed)
    print(f"loop at {env['SIGNOFF_CORNER']}: target {target / 1e9:.6f} GHz (N = {RATIO}), band {band}, trim "
          f"{params.get('trim', TRIM)}, {'no mismatch' if seed is None else f'mismatch seed {seed}'}", flush=True)

    settle = settling_run(env, params, netlist, band, vc, runs)
    freq_error = abs(signals.worst(settle["errors"]))
    print("freq_error_ppm from the settling run (behavioural ring and divider, the rest on transistors), "
          "worse window", flush=True)
    print(f"freq_error_ppm = {freq_error:.2f}", flush=True)
    data, compare = transistor_runs(env, params, netlist, band, settle, runs)
    answer = twin_b_answer(data, params["vdd"], compare)
    errors = agreement(params, band, answer, env["SIGNOFF_DIR"])
    step_error = max(errors.values())

    cpu_report(runs)
    print("step_error_pct from twin B less the base run (whole transistor deck) against the model, the worse of "
          "the phase and vx comparisons", flush=True)
    print(f"step_error_phase_pct = {errors['phase']:.2f}")
    print(f"step_error_vx_pct = {errors['vx']:.2f}")
    print(f"step_error_pct = {step_error:.2f}")
    return {"freq_error_ppm": freq_error, "step_error_pct": step_error}


def main():
    env = environment()
    runs = Runs()
    print(f"loop bench at {env['SIGNOFF_CORNER']} with its own ring run and pump measurement", flush=True)
    params = own_params(env, seeded_netlist(env, None), runs)
    run(env, params, runs)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
