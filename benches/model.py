#!/usr/bin/env python3
# Model bench

import argparse
import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

# The project's root goes first, so that model names the package, not this file
ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import pump as pump_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
from measure import mismatch, signals, spice  # noqa: E402
from model import fit, jitter, linear_loop, modulator, sim, spur  # noqa: E402

KITCELLS = ROOT / "build" / "netlist" / "kitcells.spice"
DIVIDER = ROOT / "spice" / "divider.sp"
BUFFER = "BUFx4_ASAP7_75t_L"

REFERENCE_HZ = 250e6
SEEDS = list(range(1, 33))
PUMP_LEVELS = (0.2, 0.35, 0.5)
PFD_RESET_S = 60e-12
WORKERS = 2

# Ring staircase. Band 7 runs the whole staircase and gives the shape of
# the curve. The other bands run the ends of the control range, which pin
# each band's scale and tilt (model/fit.py). On the ring bench's tt curves
# that fit held every band within 0.05% from 0.2 to 0.5 V and within 0.8%
# at 0 V and at vdd. The levels lie close near 0.2 V, where the curve bends
# and the loop gain is taken. Leaving out 0.35 V moved the readings at 0.4
# and 0.5 V by 0.1%, because the ring has not quite settled when the window
# after a 0.1 V step opens, so that level stays.
SHAPE_BAND = 7
FULL_LEVELS = [0.0, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, "vdd"]
SHORT_LEVELS = [0.2, 0.5]
# The ring takes about 1 ns from its .ic start and 0.5 ns after a control
# step to settle, because its offset stack and isum node start away from
# their running values.
RING_STARTUP = 1.0e-9
# Every band runs at about 0.88 to 1.09 times band 7 scaled down by the band
# step, so the short bands' holds take a floor at 0.8 of that once band 7
# has run. They hold 3.2 periods of it.
SHAPE_SHARE = 0.8
RING_OPTIONS = "method=gear chgtol=1e-16 rshunt=1e10"

# The bias leaf's switched-capacitor reference takes 0.4 to 1.2 us to
# settle from its operating point, because its gate node g holds 9 pF.
# Newton steps over one reference period put its two slow nodes on their
# periodic orbit instead, and every deck that holds the leaf starts there.
BIAS_SLOW_NODES = ("g", "a")
BIAS_PERIOD = 4e-9
BIAS_PERTURBATION = 2e-3
BIAS_LARGEST_MOVE = 10e-3
BIAS_TOLERANCE = 20e-6
BIAS_STEPS = 12
BIAS_OUTPUT_LEVEL = 0.35
BIAS_OPTIONS = "method=gear chgtol=1e-16 abstol=1e-10 rshunt=1e10"

# Divider: one trial per ratio above the limited ring top, which is all the
# model needs, and halving towards the top only after a miss. The start is
# where the divider counted at every corner before (tt, ss and ff).
# The ratios are the modulator's smallest and largest at integer parts 8
# and 16. The long one starts where the short one counted. With the ratio
# held, every output period after the first repeats the same states, so one
# counted period is enough.
DIVIDER_RATIOS = (5, 20)
DIVIDER_START = 1.68
DIVIDER_TRIALS = 3
DIVIDER_PERIODS = 1
DIVIDER_STARTUP_PERIODS = 1
# The kit buffer's input node stopped the divider decks with a time step too
# small unless chgtol is 1e-16. The looser reltol and trtol take back 40% of
# the CPU time that costs, with the same counts at 8 GHz. At some inputs
# (8.1 to 8.3 GHz at ff) that node still stops the run, so a run that stops
# is made once more with trtol at its default.
DIVIDER_OPTIONS = ("method=gear chgtol=1e-16 reltol=2e-3 trtol=20 rshunt=1e10",
                   "method=gear chgtol=1e-16 reltol=2e-3 rshunt=1e10")


class BenchError(RuntimeError):
    pass


def cpu_now():
    """CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


class Runs:
    """CPU seconds of every simulation, printed as it finishes, and of each part of the bench."""

    def __init__(self):
        self.items = []
        self.parts = []

    def add(self, name, cpu, note=""):
        self.items.append((name, cpu))
        print(f"  {name}: {cpu / 60:.2f} CPU minutes{note}", flush=True)

    def total(self):
        return sum(cpu for _, cpu in self.items)

    @contextmanager
    def part(self, name):
        own, children = cpu_now()
        yield
        own_end, children_end = cpu_now()
        script, simulators = own_end - own, children_end - children
        self.parts.append((name, script + simulators))
        print(f"{name}: {(script + simulators) / 60:.2f} CPU minutes, {script / 60:.2f} of them in this script",
              flush=True)

    def report(self, heading):
        own, children = cpu_now()
        print(heading + ", CPU minutes by part: "
              + ", ".join(f"{name} {cpu / 60:.2f}" for name, cpu in self.parts), flush=True)
        print(f"CPU time: {(own + children) / 60:.2f} minutes in all, {children / 60:.2f} of them in ngspice, "
              f"Icarus and iverilog", flush=True)
        return own + children


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_RSCALE", "SIGNOFF_CSCALE"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    for path in (KITCELLS, DIVIDER):
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make netlist first")
    return {name: os.environ[name] for name in names}


def netlist_text(env):
    return "\n".join(path.read_text() for path in mismatch.subckt_netlist_files(env["SIGNOFF_NETLIST"]))


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlists")
    return match.group(1).split()


def subckt_nets(text, name):
    """Nets inside one leaf that are not its ports."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlists")
    ports = set(match.group(1).split())
    nets = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        count = 4 if words[0][0] in "Nn" else 2
        nets += [net for net in words[1:1 + count] if net not in ports and net not in nets]
    return nets


def instance(text, cell, name, nets):
    """An instance line that connects a leaf by its port names."""
    ports = subckt_ports(text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell} port {', '.join(missing)} has no connection in the deck")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def header(env, title, options):
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.options {options}

vsupply vdd 0 {{vdd}}
"""


REFERENCE_SOURCE = "vreference ref_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)"


def reference_pad(node):
    return f"rreference_{node} ref_source {node} 50\ncreference_{node} {node} 0 10f"


def bias_nets(suffix=""):
    nets = {port: f"{port}{suffix}" for port in ("ref", "icp", "ilim", "iring", "vmid", "vlo", "vhi")}
    nets.update(en="vdd", vdd="vdd", vss="0")
    return nets


def simulate(env, name, text, stop, nodes, runs, note=""):
    """Run one deck in its own folder and read its vectors; a failed run fails the bench."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    try:
        _, cpu = spice.run(text, folder, name)
    except spice.SimulationError as error:
        runs.add(name, error.cpu, " (failed)")
        raise
    runs.add(name, cpu, note)
    data = spice.read_wrdata(folder / f"{name}.txt", nodes)
    if stop is not None:
        spice.check_end(data["time"], stop, folder / f"{name}.sp")
    return data


# Bias leaf

def bias_orbit_deck(env, text, name, starts, stop):
    """Bias instances with their outputs held near their loads' voltages, started from the given slow nodes."""
    lines = [header(env, f"* bias leaf orbit: {name}", BIAS_OPTIONS), "* reference, one pad each", REFERENCE_SOURCE]
    probes = []
    for label, state in starts.items():
        suffix = f"_{label}"
        lines += [f"\n* {label}", reference_pad(f"ref{suffix}"),
                  instance(text, "bias", f"xbias{suffix}", bias_nets(suffix))]
        lines += [f"v{port}{suffix} {port}{suffix} 0 {BIAS_OUTPUT_LEVEL}" for port in ("icp", "ilim", "iring")]
        if state is not None:
            lines.append(".ic " + " ".join(f"v(xbias{suffix}.{node})={value:.7f}"
                                           for node, value in zip(BIAS_SLOW_NODES, state)))
        probes += [f"v(xbias{suffix}.{node})" for node in BIAS_SLOW_NODES] + [f"i(vicp{suffix})"]
    lines.append(f"""
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 20p
wrdata {name}.txt {' '.join(probes)}
.endc
.end
""")
    return "\n".join(lines), probes


def limited(move, largest=BIAS_LARGEST_MOVE):
    """A move scaled down, direction kept, so that no node moves by more than largest."""
    move = np.asarray(move, dtype=float)
    size = float(np.max(np.abs(move)))
    return move if size <= largest else move * (largest / size)


def newton_move(residual, jacobian):
    """Newton step from the residual over one period and its Jacobian, limited in size."""
    residual, jacobian = np.asarray(residual, dtype=float), np.asarray(jacobian, dtype=float)
    if not (np.all(np.isfinite(residual)) and np.all(np.isfinite(jacobian))) or abs(np.linalg.det(jacobian)) < 1e-12:
        raise BenchError(f"bias orbit: bad residual {residual} or Jacobian {jacobian}")
    return limited(-np.linalg.solve(jacobian, residual))


def settle_bias(env, text, runs):
    """Slow nodes of the bias leaf on their orbit, as .ic lines for an instance xbias, and its icp current."""
    nets = subckt_nets(text, "bias")
    missing = [node for node in BIAS_SLOW_NODES if node not in nets]
    if missing:
        raise BenchError(f"the bias leaf has no net {', '.join(missing)}")

    # Start from the operating point
    deck, probes = bias_orbit_deck(env, text, "bias_operating", {"nominal": None}, 2e-12)
    data = simulate(env, "bias_operating", deck, 2e-12, probes, runs, ", operating point")
    state = np.array([data[f"v(xbias_nominal.{node})"][0] for node in BIAS_SLOW_NODES])

    # Newton steps over one period, with a difference Jacobian
    for step in range(1, BIAS_STEPS + 1):
        starts = {"nominal": state}
        for index, node in enumerate(BIAS_SLOW_NODES):
            starts[node] = state + BIAS_PERTURBATION * np.eye(len(BIAS_SLOW_NODES))[index]
        name = f"bias_orbit{step}"
        deck, probes = bias_orbit_deck(env, text, name, starts, BIAS_PERIOD)
        data = simulate(env, name, deck, BIAS_PERIOD, probes, runs, f", {BIAS_PERIOD * 1e9:.0f} ns")
        residual = {label: np.array([data[f"v(xbias_{label}.{node})"][-1] for node in BIAS_SLOW_NODES]) - start
                    for label, start in starts.items()}
        jacobian = np.column_stack([(residual[node] - residual["nominal"]) / BIAS_PERTURBATION
                                    for node in BIAS_SLOW_NODES])
        move = newton_move(residual["nominal"], jacobian)
        state = state + move
        icp = float(np.trapezoid(data["i(vicp_nominal)"], data["time"]) / BIAS_PERIOD)
        print(f"    Newton step {step}: " + ", ".join(f"{node} {value:.5f} V" for node, value in
                                                    zip(BIAS_SLOW_NODES, state))
              + f" after a largest move of {np.max(np.abs(move)) * 1e6:.1f} uV, icp {icp * 1e6:.3f} uA", flush=True)
        if np.max(np.abs(move)) < BIAS_TOLERANCE:
            if not 1e-6 < icp < 1e-4:
                raise BenchError(f"bias leaf gives {icp * 1e6:.2f} uA on icp on its orbit")
            start = ".ic " + " ".join(f"v(xbias.{node})={value:.7f}" for node, value in zip(BIAS_SLOW_NODES, state))
            return start, icp
    raise BenchError(f"the bias leaf is not on its orbit after {BIAS_STEPS} Newton steps")


# Ring with its loop neighbours

def level_holds(band, levels, vdd, shape=None):
    """Hold of each level: SETTLE, then 3.2 periods at a frequency floor.

    The floor lies below every corner. Where the shape band's own staircase
    is given, the floor may rise to SHAPE_SHARE of that band's frequency,
    scaled down by the band step."""
    volts = [vdd if level == "vdd" else level for level in levels]
    holds = []
    for volt in volts:
        floor = ring_bench.FLOOR_HZ * ring_bench.BAND_STEP ** band * (1 + ring_bench.FLOOR_SLOPE * min(volt, 0.6))
        if shape is not None:
            reference = float(np.interp(volt, shape["vc"], shape["f"]))
            floor = max(floor, SHAPE_SHARE * reference * ring_bench.BAND_STEP ** (band - SHAPE_BAND))
        holds.append(ring_bench.WINDOW_SETTLE + 3.2 / floor)
    return holds


def ring_deck(env, text, band, levels, holds, bias_start):
    points, stop = ring_bench.staircase(holds, levels, RING_STARTUP)
    step = 1.0 / (50 * 3.0e9 * ring_bench.BAND_STEP ** band)
    ring_nets = dict(vctrl="vctrl", band0="band0", band1="band1", band2="band2", ilim="ilim", iring="iring",
                     outp="outp", outn="outn", vdd="vdd", vss="0")
    buffer_nets = dict(inp="outp", inn="outn", en="vdd", clk_out="clk_out", vdd="vdd", vss="0")
    load_nets = dict(fin="outp", fout="load_out", modin="vdd", modout="load_mod", p="0", vdd="vdd", vss="0")
    deck = header(env, f"* ring with its loop neighbours, band {band}", RING_OPTIONS) + f"""
* reference pad, 50 ohm source with 20 ps edges, into its route
{REFERENCE_SOURCE}
{reference_pad("ref")}

* bias leaf; the pump's reference input is stood in by a resistor at its voltage
{instance(text, "bias", "xbias", bias_nets())}
ricp icp 0 35k

* band code and control staircase
{ring_bench.band_sources(band)}
vcontrol vctrl 0 pwl({' '.join(points)})

* ring into the output buffer and the divider's first cell, which is the
* only divider cell on the ring's output
{instance(text, "ring", "xring", ring_nets)}
{instance(text, "outbuf", "xout", buffer_nets)}
cload clk_out 0 20f
{instance(text, "div23_tspc", "xload", load_nets)}

{bias_start}
.ic v(xring.p0)=0 v(xring.n0)={{vdd}} v(xring.p1)={{vdd}} v(xring.n1)=0
.ic v(xring.p2)=0 v(xring.n2)={{vdd}} v(xring.p3)={{vdd}} v(xring.n3)=0

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {step:.3g}
wrdata ring_band{band}.txt v(outp) v(outn) v(vlo) v(vmid) v(vhi)
.endc
.end
"""
    return deck, stop


def measure_ring_band(env, text, band, vdd, bias_start, runs, shape=None):
    levels = FULL_LEVELS if band == SHAPE_BAND else SHORT_LEVELS
    holds = level_holds(band, levels, vdd, shape)
    deck, stop = ring_deck(env, text, band, levels, holds, bias_start)
    data = simulate(env, f"ring_band{band}", deck, stop,
                    ["v(outp)", "v(outn)", "v(vlo)", "v(vmid)", "v(vhi)"], runs, f", {stop * 1e9:.1f} ns")
    try:
        spans = list(ring_bench.windows(holds, levels, RING_STARTUP, settle=ring_bench.WINDOW_SETTLE))
        labels = [f"band {band}, vctrl {level}" for level in levels]
        frequency, _ = ring_bench.window_frequencies(data["time"], data["v(outp)"], data["v(outn)"], vdd, spans,
                                                     labels)
    except ring_bench.BenchError as error:
        raise BenchError(str(error)) from None
    volts = [vdd if level == "vdd" else level for level in levels]
    last = data["time"] > stop - 2e-9
    ladder = {key: float(np.mean(data[f"v(v{key})"][last])) for key in ("lo", "mid", "hi")}
    return {"vc": volts, "f": list(frequency)}, ladder


# Pump trim

def measure_trim(env, text, icp, runs):
    """Main up current into vc at vc = 0.35 V for each trim code, from operating points.

    An operating point can't hold the bias leaf's switched-capacitor half, so
    the pump's reference input takes the icp current that the settled bias
    leaf gave; the figure used is a ratio of currents."""
    ports = subckt_ports(text, "pump")
    levels = {"up": "{vdd}", "upb": "0", "dn": "0", "dnb": "{vdd}", "aux_en": "0", "cal": "0",
              "trim0": "{vdd}", "trim1": "{vdd}", "trim2": "0"}
    nodes = []
    for port in ports:
        if port in levels:
            nodes.append(f"p_{port}")
        elif port in ("ibias", "vc", "vx", "vdd", "vss"):
            nodes.append({"vss": "0"}.get(port, port))
        else:
            raise BenchError(f"pump port {port} has no connection in the trim deck")
    sources = "\n".join(f"v{port} p_{port} 0 {value}" for port, value in levels.items() if port in ports)
    steps = []
    for code in range(8):
        for bit in range(3):
            steps.append(f"alter vtrim{bit} dc = {vdd_value(env) if code >> bit & 1 else 0}")
        steps.append("op")
        steps.append(f"let current{code} = i(vcontrol)")
        steps.append(f"print current{code}")
    deck = header(env, "* pump trim codes", "rshunt=1e10") + f"""
iref 0 ibias {icp:.6e}
{sources}
vcontrol vc 0 0.35
vintegral vx 0 0.35
xpump {' '.join(nodes)} pump

.control
{chr(10).join(steps)}
.endc
.end
"""
    folder = Path(env["SIGNOFF_DIR"]) / "pump_trim"
    try:
        log, cpu = spice.run(deck, folder, "pump_trim")
    except spice.SimulationError as error:
        runs.add("pump_trim", error.cpu, " (failed)")
        raise
    runs.add("pump_trim", cpu, ", eight operating points")
    currents = []
    for code in range(8):
        found = re.findall(rf"(?m)^current{code}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise BenchError(f"pump trim: no single value of current{code} in the log")
        currents.append(float(found[0]))
    return currents


def vdd_value(env):
    return float(env["SIGNOFF_VDD"])


# Divider

def ratio_controls(ratio):
    """r0..r3, e3 and e4 for a ratio of 4 to 31, as the logic's ratio map gives them."""
    if not 4 <= ratio <= 31:
        raise BenchError(f"ratio {ratio} is outside 4 to 31")
    e4 = ratio >> 4 & 1
    e3 = e4 | (ratio >> 3 & 1)
    return {"r0": ratio & 1, "r1": ratio >> 1 & 1, "r2": (ratio >> 2 & 1) & e3,
            "r3": (ratio >> 3 & 1) & e4, "e3": e3, "e4": e4}


def divider_deck(env, ratio, frequency, options=DIVIDER_OPTIONS[0]):
    period = 1.0 / frequency
    edge = period / 5
    cycles = ratio * (DIVIDER_STARTUP_PERIODS + DIVIDER_PERIODS + 1.2)
    stop = cycles * period
    controls = "\n".join(f"v{net} {net} 0 {'{vdd}' if level else 0}" for net, level in ratio_controls(ratio).items())
    text = header(env, f"* divider at ratio {ratio}, input {frequency / 1e9:.3f} GHz", options) + f"""
.include {KITCELLS}
.include {DIVIDER}

* ring-like clock with edges of a fifth of its period, through a kit buffer
vclock clock_source 0 pulse(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.4e} {period:.4e})
rclock clock_source clock_in 200
xbuffer clock_in vdd 0 fin {BUFFER}

* ratio held, output into the detector's input
{controls}
xdiv fin fdiv r0 r1 r2 r3 e3 e4 vdd 0 divider
cdiv fdiv 0 3f

* The divider's latches find no operating point with the input at a rail
* (at 125 C), so the input starts at mid-supply.
.ic v(fin)={{vdd/2}}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {period / 20:.4e}
wrdata divider.txt v(fin) v(fdiv)
.endc
.end
"""
    return text, stop


def divider_counts(data, vdd, ratio):
    """Whether every whole output period after the first holds exactly ratio input cycles."""
    clock = signals.edges(data["time"], data["v(fin)"], vdd / 2, "rise")
    output = signals.edges(data["time"], data["v(fdiv)"], vdd / 2, "rise")
    output = output[(output > clock[0]) & (output < clock[-1])]
    if len(output) < DIVIDER_STARTUP_PERIODS + DIVIDER_PERIODS + 1:
        return False, f"{len(output)} output edges"
    counts = np.diff(signals.phase_at(clock, output[DIVIDER_STARTUP_PERIODS:]))
    good = bool(np.all(np.abs(counts - ratio) < 0.1))
    return good, " ".join(f"{count:.2f}" for count in counts)


def divider_trial(env, ratio, frequency, vdd, runs, name):
    for attempt, options in enumerate(DIVIDER_OPTIONS):
        text, stop = divider_deck(env, ratio, frequency, options)
        label = name if attempt == 0 else f"{name}_retry"
        try:
            data = simulate(env, label, text.replace("divider.txt", f"{label}.txt"), stop, ["v(fin)", "v(fdiv)"],
                            runs, f", {frequency / 1e9:.3f} GHz")
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(DIVIDER_OPTIONS) - 1:
                raise
            print(f"    {label} stopped on a time step too small; run again with {DIVIDER_OPTIONS[attempt + 1]}",
                  flush=True)
    good, counts = divider_counts(data, vdd, ratio)
    print(f"    ratio {ratio} at {frequency / 1e9:.3f} GHz: {'counts' if good else 'fails'} ({counts})", flush=True)
    return good


def divider_search(env, top, vdd, runs):
    """A lower bound on the divider's highest input frequency, from trials that start above the ring's top.

    Each ratio takes its first trial at DIVIDER_START times the limited ring
    top, or where the previous ratio counted, and after a miss halves the
    bracket down to the top in log frequency, DIVIDER_TRIALS trials at most.
    Returns the lowest frequency at which every ratio counted, with the
    highest frequency that counted and the lowest that failed (None where
    none failed) for each ratio."""
    found = {}
    start = DIVIDER_START * top
    for ratio in DIVIDER_RATIOS:
        passed = failed = None
        frequency = start
        for trial in range(DIVIDER_TRIALS):
            if divider_trial(env, ratio, frequency, vdd, runs, f"divider{ratio}_{trial}"):
                passed = frequency
                break
            failed = frequency
            frequency = float(np.sqrt(top * frequency))
        if passed is None:
            raise BenchError(f"the divider at ratio {ratio} miscounts at every trial, down to {failed / 1e9:.3f} GHz "
                             f"against a limited ring top of {top / 1e9:.3f} GHz")
        found[ratio] = (passed, failed)
        start = passed
    return min(passed for passed, _ in found.values()), found


# Orchestration of the measurements
# Orchestration of the measurements

def measure_blocks(env, runs, divider=True, bias=None):
    vdd = vdd_value(env)
    text = netlist_text(env)
    with runs.part("bias orbit"):
        print("bias leaf onto its orbit", flush=True)
        bias_start, icp = settle_bias(env, text, runs)
    if bias is not None:
        bias.update(start=bias_start, icp=icp)

    with runs.part("ring decks and pump trim"):
        print("ring with its neighbours, every band, and the pump's trim codes", flush=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            trim_job = pool.submit(measure_trim, env, text, icp, runs)
            shape, ladder = measure_ring_band(env, text, SHAPE_BAND, vdd, bias_start, runs)
            jobs = {band: pool.submit(measure_ring_band, env, text, band, vdd, bias_start, runs, shape)
                    for band in range(fit.BANDS) if band != SHAPE_BAND}
            measured = {band: jobs[band].result()[0] for band in jobs}
            measured[SHAPE_BAND] = shape
            trim_currents = trim_job.result()
        for band in range(fit.BANDS):
            pairs = " ".join(f"{v:.2f}:{f / 1e9:.3f}" for v, f in zip(measured[band]["vc"], measured[band]["f"]))
            print(f"  band {band} (V:GHz) {pairs}", flush=True)
    top = measured[SHAPE_BAND]["f"][-1]

    found = None
    if divider:
        with runs.part("divider search"):
            print(f"divider, limited ring top {top / 1e9:.3f} GHz", flush=True)
            found = divider_search(env, top, vdd, runs)
    return measured, ladder, trim_currents, found, top, text


def measure_pump(env, runs):
    with runs.part("pump measurement"):
        print("pump, 32 seeds and no mismatch", flush=True)
        pump_runs = []
        pump = pump_bench.measure(env, [None] + SEEDS, PUMP_LEVELS, runs=pump_runs)
        runs.items += [(name, cpu) for name, cpu in pump_runs]
    return pump


# Model runs

TARGET_RANGE = (8.0, 16.0)
SPUR_RATIO = 12.8
LOOP_RATIO = 12.8
STEP_ENDS = (8.0, 16.0)
CONTROL_RANGE = (0.2, 0.5)
LOOP_LEVELS = (0.2, 0.5)

# The highest net-current seed runs no DVFS step. Its integral path is the
# strongest, and in the model bench at tt, ss and ff it settled 5 to 21%
# faster than the lowest seed on every step, so the steps cost 1/3 less.
SETTLE_SKIP = "highest"

# A DVFS step runs SETTLE_RUNS[0] from the request, and again for
# SETTLE_RUNS[1] only if the error has not stayed within 100 ppm for
# SETTLE_CONFIRM by the end of the first.
SETTLE_RUNS = (1.8e-6, 4e-6)
SETTLE_CONFIRM = 0.5e-6


def quantized(ratio):
    return round(ratio * 65536) / 65536


def search_band(ring, target, levels):
    """The band that the logic's search should pick for a target, or None where no band can hold it.

    A band qualifies when V_lo and V_hi bracket the target, and the one
    whose frequency at V_mid lies nearest the target is taken."""
    candidates = []
    for band in range(fit.BANDS):
        low, middle, high = (fit.ring_frequency(ring, band, levels[key]) for key in ("lo", "mid", "hi"))
        if low <= target <= high:
            candidates.append((abs(middle - target), band))
    return min(candidates)[1] if candidates else None


def band_targets(ring, f_ref, levels):
    """Ratios to calibrate: both ends of the range, 12.8, and each band's frequency at V_mid held
    inside 8 to 16, with 12.8 in place of the nearest. A band's own ratio is left out where an end
    or 12.8 already falls in it, so every band that the search picks is calibrated once."""
    ratios = [quantized(min(max(fit.ring_frequency(ring, band, levels["mid"]) / f_ref, TARGET_RANGE[0]),
                            TARGET_RANGE[1])) for band in range(fit.BANDS)]
    nearest = min(range(len(ratios)), key=lambda band: abs(ratios[band] - SPUR_RATIO))
    ratios[nearest] = SPUR_RATIO
    fixed = STEP_ENDS + (SPUR_RATIO,)
    chosen = {}
    for ratio in sorted(set(ratios) | set(fixed), key=lambda value: (value not in fixed, value)):
        band = search_band(ring, ratio * f_ref, levels)
        if ratio in fixed or (band is not None and band not in chosen.values()):
            chosen[ratio] = band
    return dict(sorted(chosen.items()))


def pump_at(params, key, vc):
    table = params["pump"]
    return float(np.interp(vc, table["vc"], table[key]))


def loop_values(params, band, trim, vc, direction):
    """Linear-loop values at vc for up or down events, at a trim code."""
    scale = params["trim_scale"][trim]
    main = pump_at(params, f"main_{direction}", vc) * scale
    aux = pump_at(params, f"aux_{direction}", vc) * scale
    return dict(params["filter"], icp=main, i_aux=aux, alpha=aux / main,
                kvco_per_volt=fit.kvco_per_volt(params["ring"], band, vc))


def worst_loop(cases):
    """Least and greatest bandwidth and least margin over (label, bandwidth, margin) cases."""
    cases = list(cases)
    if not cases:
        raise BenchError("no loop case to judge")
    for label, bandwidth, margin in cases:
        if not (np.isfinite(bandwidth) and np.isfinite(margin) and bandwidth > 0):
            raise BenchError(f"loop case {label}: bandwidth {bandwidth}, margin {margin}")
    return {"bw_min": min(cases, key=lambda case: case[1]),
            "bw_max": max(cases, key=lambda case: case[1]),
            "pm_min": min(cases, key=lambda case: case[2])}


def slowest(settles, labels=None):
    """Longest settling time (s) over the steps of the given pump sets, all by default."""
    values = [value for label, steps in settles.items() if labels is None or label in labels
              for _, value in steps]
    if not values or any(value is None or not np.isfinite(value) for value in values):
        raise BenchError("a step has no settling time")
    return max(values)


def highest_spur(spurs, labels=None):
    """Largest spur (dBc) over the given pump sets, all by default."""
    values = [level for label, _, level in spurs if labels is None or label in labels]
    if not values or not all(np.isfinite(values)):
        raise BenchError("no spur level to judge")
    return max(values)


def edge_bands(ring, target):
    """Bands holding target within the control range: the one nearest its low end, then its high end."""
    found = []
    for band in range(fit.BANDS):
        vc = fit.band_control(ring, band, target)
        if vc is not None and CONTROL_RANGE[0] <= vc <= CONTROL_RANGE[1]:
            found.append((vc, band))
    if not found:
        raise BenchError(f"no band holds {target / 1e9:.3f} GHz between {CONTROL_RANGE[0]} and {CONTROL_RANGE[1]} V")
    return min(found)[1], max(found)[1]


def step_entry(calibrated, ring, ratio, band, f_ref):
    """A DVFS entry in a given band, with the trim and auxiliary delay calibrated nearest that band."""
    nearest = min(calibrated.values(), key=lambda result: (abs(result["band"] - band), result["band"]))
    return {"ratio": ratio, "band": band, "trim": nearest["trim"], "aux_delay": nearest["aux_delay"],
            "vc": fit.band_control(ring, band, ratio * f_ref)}


class ModelRuns:
    """The real-number model's runs, in one folder, with their CPU seconds."""

    def __init__(self, folder, runs):
        self.folder = Path(folder)
        self.runs = runs
        self.cpu = {}

    def run(self, group, params, scenario):
        result = sim.run(params, scenario, self.folder)
        self.cpu[group] = self.cpu.get(group, 0.0) + result["cpu_s"]
        self.runs.items.append((f"model {group}", result["cpu_s"]))
        return result

    def report(self, group):
        count = sum(1 for name, _ in self.runs.items if name == f"model {group}")
        print(f"  model {group}: {self.cpu.get(group, 0.0) / 60:.2f} CPU minutes in {count} Icarus runs", flush=True)


def calibrate_all(model_runs, sets, targets):
    """The logic's calibration in the model for every target and pump set; an assertion is kept as a failure."""
    calibrated = {}
    for label, params in sets.items():
        calibrated[label] = {}
        for ratio, band in targets.items():
            try:
                result = model_runs.run("calibrate", params, {"name": "calibrate", "ratio": ratio})
            except sim.ModelAssertion as error:
                result = {"cal_failed": True, "band": None, "trim": None, "aux_delay": None, "error": str(error)}
            calibrated[label][ratio] = result
            where = f"{label}: N {ratio:.4f} ({ratio * params['f_ref'] / 1e9:.3f} GHz)"
            if result.get("error"):
                print(f"  {where}: calibration FAILED, the model stopped on an assertion: {result['error']}",
                      flush=True)
            elif result["cal_failed"]:
                hint = ("no band holds it between V_lo and V_hi in the fitted ring table" if band is None
                        else f"the fitted ring table puts it in band {band}")
                print(f"  {where}: calibration FAILED (cal_failed set; {hint})", flush=True)
            else:
                print(f"  {where}: band {result['band']}, trim {result['trim']}, aux delay {result['aux_delay']}",
                      flush=True)
    return calibrated


def calibration_failures(calibrated):
    return [f"{label}: calibration at N {ratio:.4f} failed" + (f" ({result['error']})" if result.get("error") else "")
            for label, results in calibrated.items() for ratio, result in results.items() if result["cal_failed"]]


def loop_cases(sets, calibrated):
    cases = {}
    for label, params in sets.items():
        cases[label] = []
        for ratio, result in calibrated[label].items():
            if result["cal_failed"]:
                continue
            band, trim = result["band"], result["trim"]
            for vc in LOOP_LEVELS:
                for direction in ("up", "dn"):
                    values = loop_values(params, band, trim, vc, direction)
                    bandwidth, margin = linear_loop.unity_gain(values, params["f_ref"])
                    cases[label].append((f"{label}, band {band}, trim {trim}, vc {vc} V, {direction} events",
                                         bandwidth, margin))
    return cases


def settle_run(model_runs, params, source, destination):
    """Time to 100 ppm of one step, from a short run and a long one where the short one leaves it open."""
    for length in SETTLE_RUNS:
        result = model_runs.run("dvfs_step", params, {"name": "dvfs_step", "from": source, "to": destination,
                                                      "run_s": length})
        settle = result["settle_s"]
        if settle is not None and settle <= length - SETTLE_CONFIRM:
            return settle, length
    return None, SETTLE_RUNS[-1]


def failed_ends(results):
    """Step ends whose own target did not calibrate, in one pump set's calibrations."""
    return [ratio for ratio in STEP_ENDS if results.get(ratio) is None or results[ratio]["cal_failed"]]


def settle_runs(model_runs, sets, calibrated):
    """Time to 100 ppm of every step and pump set, and why any step has no time.

    A pump set whose calibration failed at either end of the step runs no
    step, because no calibrated entry exists there. Where that leaves no
    step at all, the reason goes into the missing list."""
    results, missing, left_out = {}, [], []
    for label, params in sets.items():
        ring, f_ref = params["ring"], params["f_ref"]
        results[label] = []
        if params.get("net_current") == SETTLE_SKIP:
            print(f"  {label}: no DVFS step run, the {SETTLE_SKIP} net-current seed settles faster than the "
                  f"lowest", flush=True)
            continue
        failed = failed_ends(calibrated[label])
        if failed:
            text = (f"{label}: no DVFS step run, calibration failed at "
                    + " and ".join(f"{ratio * f_ref / 1e9:.1f} GHz" for ratio in failed))
            print(f"  {text}", flush=True)
            left_out.append(text)
            continue
        ends = {}
        for ratio in STEP_ENDS:
            try:
                ends[ratio] = edge_bands(ring, ratio * f_ref)
            except BenchError as error:
                missing.append(f"{label}: {error}")
        good = {ratio: result for ratio, result in calibrated[label].items() if not result["cal_failed"]}
        if len(ends) < len(STEP_ENDS) or not good:
            missing += [f"{label}: no calibrated trim for a DVFS entry"] * (not good)
            continue
        for start, end in (STEP_ENDS, STEP_ENDS[::-1]):
            for edge, where in ((0, "low"), (1, "high")):
                source = step_entry(good, ring, start, ends[start][edge], f_ref)
                destination = step_entry(good, ring, end, ends[end][edge], f_ref)
                text = (f"{label}: {start * f_ref / 1e9:.1f} to {end * f_ref / 1e9:.1f} GHz, both ends near the "
                        f"{where} end of vc (band {source['band']} trim {source['trim']} at {source['vc']:.3f} V "
                        f"to band {destination['band']} trim {destination['trim']} at {destination['vc']:.3f} V)")
                try:
                    settle, length = settle_run(model_runs, params, source, destination)
                except sim.ModelAssertion as error:
                    settle, length = None, None
                    missing.append(f"{text}: the model stopped on an assertion ({error})")
                if settle is None and length is not None:
                    missing.append(f"{text}: not settled within {length * 1e6:.1f} us")
                print(f"  {text}: " + (f"{settle * 1e6:.3f} us ({length * 1e6:.1f} us run)" if settle is not None
                                       else "no settling time"), flush=True)
                results[label].append((text, settle))
    if not any(results.values()) and left_out:
        missing += left_out
    return results, missing, left_out


def rtl_pattern(env, ratio):
    """The ratios of the modulator's RTL at N = ratio from an Icarus run, over its warm-up and one whole
    period, and their mean."""
    integer = int(ratio)
    fraction = round((ratio - integer) * (1 << modulator.FRACTION_BITS))
    folder = Path(env["SIGNOFF_DIR"]) / "modulator" / f"n{integer}_{fraction}"
    ratios, mean = modulator.rtl_pattern(folder, integer, fraction)
    print(f"  modulator RTL in Icarus at {integer} + {fraction}/65536: {len(ratios)} ratios from reset, "
          f"{ratios[modulator.WARM_CYCLES:].min()} to {ratios[modulator.WARM_CYCLES:].max()} over the "
          f"{len(ratios) - modulator.WARM_CYCLES} cycles analysed, mean {mean:.6f}", flush=True)
    return ratios, mean


def spur_cases(sets, calibrated, pattern):
    """Largest fractional spur of every pump set's loop, driven by the RTL's ratios at N = SPUR_RATIO."""
    ratios, mean = pattern
    cases, missing = [], []
    for label, params in sets.items():
        result = calibrated[label].get(SPUR_RATIO)
        if result is None or result["cal_failed"]:
            missing.append(f"{label}: no calibrated loop at N = {SPUR_RATIO}")
            continue
        band, trim = result["band"], result["trim"]
        target = SPUR_RATIO * params["f_ref"]
        vc = fit.band_control(params["ring"], band, target)
        if vc is None:
            missing.append(f"{label}: band {band} does not reach {target / 1e9:.3f} GHz")
            continue
        scale = params["trim_scale"][trim]
        loop = dict(params["filter"], kvco_per_volt=fit.kvco_per_volt(params["ring"], band, vc),
                    reset_s=params["pfd_reset_s"],
                    **{key: pump_at(params, key, vc) * scale for key in fit.PUMP_KEYS})
        level, offset = spur.fractional_spur(loop, params["f_ref"], ratios, mean, modulator.WARM_CYCLES)
        text = f"{label}, band {band}, trim {trim}, vc {vc:.3f} V"
        print(f"  {text}: largest line {level:.1f} dBc at {offset / 1e3:.1f} kHz", flush=True)
        cases.append((label, text, level))
    return cases, missing


# Jitter budget

JITTER_RATIO = 12.8

# Kicks into the ring. Each class of like stage nodes has its own copy,
# kicked on one node of the class k times, 1 - 1/k periods apart so that
# the kicks step back around the cycle, and a plain copy runs beside them
# in the same transient, each copy with its own bias leaf. All copies see
# the same time steps, so the delay between a kicked and the plain copy is
# free of the integration's own error. Kicks of 0.25 and 0.5 fC gave shifts
# within 4% of proportional at tt.
ISF_KICKS = 20
ISF_CHARGE = 0.5e-15
ISF_WIDTH = 2e-12
ISF_STARTUP = 0.4e-9
ISF_SETTLE = 0.55
ISF_MARGIN = 0.1
ISF_OPTIONS = "method=gear chgtol=1e-16 rshunt=1e10"

# Noise at held points of the cycle. The noise decks keep the default
# solver, because KLU breaks .noise. An operating point can't run the bias
# leaf's switched capacitor, so a resistor from its node a to ground
# stands in for it, sized so that icp matches the leaf's orbit. Every
# .noise solves its own operating point, and started from another held
# point's nodesets it fell back on gmin stepping, ten times the cost, so
# each held point is its own deck. With the default solver the operating
# point of some held points went to NaN at ff (gmin and source stepping
# failed, "trouble with node ref"), for about half of the vctrl values
# tried 0.1 mV apart, and with KLU it solved every one, so each held point
# first solves its operating point by KLU from the transient's node
# voltages, and the noise deck starts from that solution
# (doc/notes/sparse-solver-operating-points.md).
NOISE_PHASES = 8
NOISE_OPTIONS = "rshunt=1e10"
SWITCHED_TRIAL = 50e3
RING_SWEEP = "dec 1 1k 10g"
CONTROL_SWEEP = "dec 4 1k 100meg"
PUMP_SWEEP = "dec 2 1k 100meg"
PUMP_STATES = {"up": {"up": 1, "upb": 0, "dn": 0, "dnb": 1}, "dn": {"up": 0, "upb": 1, "dn": 1, "dnb": 0}}
NODESET_WIDTH = 20


def jitter_cases(sets, calibrated):
    """The loop of every pump set at N = 12.8, at the band and trim its calibration chose."""
    cases, missing = {}, []
    for label, params in sets.items():
        result = calibrated[label].get(JITTER_RATIO)
        if result is None or result["cal_failed"]:
            missing.append(f"{label}: no calibrated loop at N = {JITTER_RATIO}")
            continue
        band, trim = result["band"], result["trim"]
        target = JITTER_RATIO * params["f_ref"]
        vc = fit.band_control(params["ring"], band, target)
        if vc is None:
            missing.append(f"{label}: band {band} does not reach {target / 1e9:.3f} GHz")
            continue
        up, down = (loop_values(params, band, trim, vc, direction) for direction in ("up", "dn"))
        main, aux = (up["icp"] + down["icp"]) / 2, (up["i_aux"] + down["i_aux"]) / 2
        values = dict(params["filter"], icp=main, i_aux=aux, alpha=aux / main, kvco_per_volt=up["kvco_per_volt"])
        scale = params["trim_scale"][trim]
        pumps = {key: pump_at(params, key, vc) * scale for key in fit.PUMP_KEYS}
        cases[label] = {"band": band, "trim": trim, "vc": vc, "values": values, "target": target,
                        "f_ref": params["f_ref"], "kvco_hz": values["kvco_per_volt"] * target,
                        "loop": dict(params["filter"], kvco_per_volt=values["kvco_per_volt"],
                                     reset_s=params["pfd_reset_s"], **pumps)}
    return cases, missing


def ring_leaf(text):
    """The ring's subcircuit text, its stage nodes, the net that supplies them and the classes of like nodes."""
    match = re.search(r"(?ims)^\.subckt\s+ring\s.*?^\.ends", text)
    if not match:
        raise BenchError("no .subckt ring in the netlists")
    body = match.group(0)
    nodes, supply = jitter.stage_nodes(body)
    return body, nodes, supply, jitter.signature_classes(body, nodes)


def ring_start(nodes, name):
    """The ring decks' start: even stages low on p and high on n, odd stages the other way."""
    values = [f"v({name}.{node})={'0' if (int(node[1:]) % 2 == 0) == (node[0] == 'p') else '{vdd}'}"
              for node in nodes]
    return ".ic " + " ".join(values)


def ring_neighbours(text, suffix="", loads=True):
    """Ring, with the output buffer and the divider's first cell, on nets named with the suffix; the ring's nets."""
    ring_nets = dict(vctrl="vctrl", band0="band0", band1="band1", band2="band2", ilim=f"ilim{suffix}",
                     iring=f"iring{suffix}", outp=f"outp{suffix}", outn=f"outn{suffix}", vdd="vdd", vss="0")
    buffer_nets = dict(inp=f"outp{suffix}", inn=f"outn{suffix}", en="vdd", clk_out=f"clk_out{suffix}", vdd="vdd",
                       vss="0")
    load_nets = dict(fin=f"outp{suffix}", fout=f"load_out{suffix}", modin="vdd", modout=f"load_mod{suffix}", p="0",
                     vdd="vdd", vss="0")
    lines = [instance(text, "ring", f"xring{suffix}", ring_nets)]
    if loads:
        lines += [instance(text, "outbuf", f"xout{suffix}", buffer_nets), f"cload{suffix} clk_out{suffix} 0 20f",
                  instance(text, "div23_tspc", f"xload{suffix}", load_nets)]
    nets = [f"{name}{suffix}" for name in ("ilim", "iring", "outp", "outn")]
    nets += [f"xring{suffix}.{net}" for net in subckt_nets(text, "ring")]
    return "\n".join(lines), nets


def kick_schedule(representatives, period):
    """Kick times, the same for every kicked copy, ISF_KICKS shared among the classes, and the stop time."""
    count = -(-ISF_KICKS // len(representatives))
    spacing = (1 - 1 / count) * period
    return ISF_STARTUP + spacing * np.arange(count), ISF_STARTUP + spacing * (count + 1)


def kick_source(node, times):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + ISF_WIDTH / 2:.6e} {2 * ISF_CHARGE / ISF_WIDTH:.6e}",
                   f"{time + ISF_WIDTH:.6e} 0"]
    return f"ikick_{node} 0 xring_kicked_{node}.{node} pwl({' '.join(points)})"


def isf_deck(env, text, band, vc, bias_start, ring, times, stop, period):
    _, nodes, supply, classes = ring
    representatives = [members[0] for members in classes]
    copies, free = [], None
    for copy in [f"kicked_{node}" for node in representatives] + ["plain"]:
        suffix = f"_{copy}"
        lines, nets = ring_neighbours(text, suffix)
        copies.append("\n".join([f"* {copy.replace('_', ' on ')} copy", reference_pad(f"ref{suffix}"),
                                 instance(text, "bias", f"xbias{suffix}", bias_nets(suffix)),
                                 f"ricp{suffix} icp{suffix} 0 35k", lines,
                                 bias_start.replace("v(xbias.", f"v(xbias{suffix}."),
                                 ring_start(nodes, f"xring{suffix}")]))
        free = nets
    vectors = [f"v(xring_kicked_{kicked}.{node})" for kicked in representatives for node in nodes]
    vectors += [f"v({net})" for net in free]
    deck = header(env, f"* ring impulse sensitivity, band {band}, vc {vc:.4f} V", ISF_OPTIONS) + f"""
* reference, one pad for each copy's bias leaf
{REFERENCE_SOURCE}

* band code and control
{ring_bench.band_sources(band)}
vcontrol vctrl 0 {vc:.6f}

{chr(10).join(copies)}

* charge kicks, each into its own copy
{chr(10).join(kick_source(node, times) for node in representatives)}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {period / 50:.4e}
wrdata isf_band{band}.txt {' '.join(vectors)}
.endc
.end
"""
    return deck, vectors, free


def crossing_series(data, copy, nodes, levels):
    series = []
    for node in nodes:
        level, margin = levels[node]
        for direction in ("rise", "fall"):
            found = jitter.crossings(data["time"], data[f"v(xring_{copy}.{node})"], level, margin, direction)
            series.append(found[found > ISF_STARTUP / 2])
    return series


def measure_isf(env, text, band, vc, bias_start, ring, runs):
    """Sensitivity of each class's representative node at its kick phases, and held states for the noise decks."""
    _, nodes, supply, classes = ring
    representatives = [members[0] for members in classes]
    period = 1.0 / (JITTER_RATIO * REFERENCE_HZ)
    times, stop = kick_schedule(representatives, period)
    deck, vectors, free = isf_deck(env, text, band, vc, bias_start, ring, times, stop, period)
    data = simulate(env, f"isf_band{band}", deck, stop, vectors, runs,
                    f", {stop * 1e9:.2f} ns, {len(representatives) + 1} copies, {len(times)} kicks of "
                    f"{ISF_CHARGE * 1e15:.2f} fC into each kicked copy")

    # Crossings at mid-swing, the plain copy's swing after start-up
    late = data["time"] > ISF_STARTUP / 2
    plain = {node: data[f"v(xring_plain.{node})"] for node in nodes}
    levels = {}
    for node in nodes:
        low, high = np.min(plain[node][late]), np.max(plain[node][late])
        levels[node] = (0.5 * (low + high), ISF_MARGIN * (high - low))
    rising = {node: jitter.crossings(data["time"], plain[node], *levels[node], "rise") for node in nodes}
    first = rising[representatives[0]]
    ring_period = float(np.mean(np.diff(first[first > ISF_STARTUP / 2])))
    if not 0.8 < ring_period / period < 1.25:
        raise BenchError(f"the ring runs at {1e-9 / ring_period:.3f} GHz in the sensitivity deck, not near "
                         f"{1e-9 / period:.3f} GHz")

    # Lasting shift of every kick against the plain copy
    reference = crossing_series(data, "plain", nodes, levels)
    result = {}
    for members in classes:
        node = members[0]
        moments, delays = jitter.crossing_delays(reference, crossing_series(data, f"kicked_{node}", nodes, levels),
                                                 ring_period)
        shifts = jitter.kick_shifts(moments, delays, times, ring_period, ISF_SETTLE)
        phases = jitter.kick_phases(times, rising[node])
        values = jitter.sensitivity(shifts, ISF_CHARGE, ring_period)
        mean, rms = jitter.isf_moments(phases, values)
        result[node] = {"count": len(members), "isf_phase": phases, "isf": values}
        print(f"    node {node} for {', '.join(members)}: lasting shifts {np.min(shifts) * 1e15:.0f} to "
              f"{np.max(shifts) * 1e15:.0f} fs, sensitivity mean {mean * 1e-15:+.4f} and rms {rms * 1e-15:.4f} "
              f"rad/fC (dc over rms {mean / rms:+.2f})", flush=True)

    # Held states at equal steps through the plain copy's last whole cycle
    start = first[-2]
    states = []
    for step in range(NOISE_PHASES):
        moment = start + step * ring_period / NOISE_PHASES
        voltages = {net: float(np.interp(moment, data["time"], data[f"v({net})"])) for net in free}
        holds = {node: voltages[f"xring_plain.{node}"] for node in nodes + [supply]}
        at = {node: float(jitter.kick_phases([moment], rising[node])[0]) for node in representatives}
        states.append({"holds": holds, "voltages": voltages, "phases": at})
    tail = data["time"] > stop - 4 * ring_period
    mean_supply = float(np.mean(data[f"v(xring_plain.{supply})"][tail]))
    return result, states, ring_period, mean_supply


def nodeset_lines(values):
    pairs = [f"v({name})={value:.9g}" for name, value in values.items()]
    return "\n".join(".nodeset " + " ".join(pairs[index:index + NODESET_WIDTH])
                     for index in range(0, len(pairs), NODESET_WIDTH))


def pump_levels(env, trim, state):
    levels = {"aux_en": 1, "cal": 0, **PUMP_STATES[state]}
    levels.update({f"trim{bit}": trim >> bit & 1 for bit in range(3)})
    return {port: level * vdd_value(env) for port, level in levels.items()}


def pump_circuit(env, text, title, vc, levels, switched):
    """Bias and pump leaves as in the loop, the pump's outputs held at the locked vc and their currents sensed."""
    pump_nets = {port: f"p_{port}" for port in levels}
    pump_nets.update(ibias="ibias", vc="pump_vc", vx="pump_vx", vdd="vdd", vss="0")
    bias = bias_nets()
    return header(env, title, NOISE_OPTIONS) + f"""
* reference held low; the switched capacitor is stood in by a resistor
vreference ref_source 0 0
{reference_pad("ref")}
{instance(text, "bias", "xbias", bias)}
rswitched xbias.a 0 {switched:.6g}
{chr(10).join(f"v{port} {port} 0 {BIAS_OUTPUT_LEVEL}" for port in ("ilim", "iring"))}

* pump on the bias leaf's icp, outputs held at the locked vc
vmeter icp ibias 0
{chr(10).join(f"vp_{port} p_{port} 0 {level:.4f}" for port, level in levels.items())}
{instance(text, "pump", "xpump", pump_nets)}
vhold_vc pump_vc 0 {vc:.6f}
vhold_vx pump_vx 0 {vc:.6f}
hsense_vc sense_vc 0 vhold_vc 1
hsense_vx sense_vx 0 vhold_vx 1
bsense_sum sense_sum 0 v=v(sense_vc)+v(sense_vx)
"""


def run_deck(env, name, deck, runs, note):
    folder = Path(env["SIGNOFF_DIR"]) / name
    try:
        log, cpu = spice.run(deck, folder, name)
    except spice.SimulationError as error:
        runs.add(name, error.cpu, " (failed)")
        raise
    runs.add(name, cpu, note)
    return log, folder


def printed_nodes(log, skip):
    """Node voltages of a print all, without branch currents, sense outputs and the nets in skip."""
    values = {}
    for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", log):
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in name or name in skip or name.startswith("sense_"):
            continue
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def pump_operating_points(env, text, vc, trims, icp, runs):
    """The switched capacitor's stand-in, and the node voltages of the pump in each state and trim."""
    first = pump_levels(env, trims[0], "up")
    steps = ["op", f"alter rswitched = {SWITCHED_TRIAL:.6g}", "op",
             f"let conductance = ({icp:.6e} - op1.i(vmeter)) / (op2.i(vmeter) - op1.i(vmeter)) / "
             f"{SWITCHED_TRIAL:.6g}",
             "let resistance = 1 / conductance", 'echo "switched_resistance $&resistance"',
             "alter rswitched = $&resistance"]
    for trim in trims:
        for state in PUMP_STATES:
            steps += [f"alter vp_{port} dc = {level:.4f}" for port, level in pump_levels(env, trim, state).items()]
            steps += ["op", f'echo "state {trim} {state}"', "print all", "let icp_now = i(vmeter)",
                      'echo "icp $&icp_now"']
    deck = pump_circuit(env, text, "* pump noise decks' operating points", vc, first, 1e12) + \
        "\n.control\n" + "\n".join(steps) + "\n.endc\n.end\n"
    log, _ = run_deck(env, "pump_operating", deck, runs, f", {2 + 2 * len(trims)} operating points")
    found = re.findall(r"(?m)^switched_resistance\s+(\S+)\s*$", log)
    try:
        resistance = float(found[0]) if len(found) == 1 else float("nan")
    except ValueError:
        resistance = float("nan")
    if not 1e3 < resistance < 1e9:
        raise BenchError(f"the switched capacitor's stand-in came out at {found}")
    states = {}
    parts = re.split(r"(?m)^state (\d+) (\w+)\s*$", log)
    for index in range(1, len(parts) - 1, 3):
        trim, state, body = int(parts[index]), parts[index + 1], parts[index + 2]
        current = re.findall(r"(?m)^icp\s+(\S+)\s*$", body)
        if not current or abs(float(current[0]) / icp - 1) > 0.01:
            raise BenchError(f"pump trim {trim} {state}: icp {current} against the orbit's {icp:.4e} A")
        states[(trim, state)] = printed_nodes(body, {"vdd", "pump_vc", "pump_vx", "ref_source"})
    if sorted(states) != sorted((trim, state) for trim in trims for state in PUMP_STATES):
        raise BenchError(f"the pump's operating points cover {sorted(states)} only")
    print(f"    switched capacitor stood in by {resistance / 1e3:.2f} kOhm from its node a to ground", flush=True)
    return resistance, states


def pump_noise(env, text, vc, trim, state, switched, nodes, runs):
    """Short-circuit noise PSDs (A^2/Hz) at vc, at vx and of their sum, for the pump in one state."""
    name = f"pump_noise_{trim}_{state}"
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for number, output in enumerate(("vc", "vx", "sum"), start=1):
        steps += [f"noise v(sense_{output}) vcontrol {PUMP_SWEEP}", f"setplot noise{2 * number - 1}",
                  f"wrdata {output}.txt onoise_spectrum"]
    deck = pump_circuit(env, text, f"* pump noise, trim {trim}, {state} sources on", vc,
                        pump_levels(env, trim, state), switched)
    deck = deck.replace("vmeter icp ibias 0", "vmeter icp ibias 0\nvcontrol vctrl 0 dc 0 ac 1\nrcontrol vctrl 0 1k")
    deck += nodeset_lines(nodes) + "\n.control\n" + "\n".join(steps) + "\n.endc\n.end\n"
    _, folder = run_deck(env, name, deck, runs, ", three noise runs")
    return {output: jitter.read_noise_table(folder / f"{output}.txt") for output in ("vc", "vx", "sum")}


def ring_noise(env, text, band, vc, ring, state, index, switched, bias_nodes, control_supply, runs):
    """Short-circuit noise PSD (A^2/Hz) of each class's node at one held point, and at the first the control path's."""
    _, nodes, supply, classes = ring
    representatives = [members[0] for members in classes]
    lines, _ = ring_neighbours(text, loads=False)
    guesses = {name.replace("_plain", ""): value for name, value in state["voltages"].items()
               if not any(name == f"xring_plain.{node}" for node in nodes + [supply])}
    guesses.update(bias_nodes)
    holds = [f"vhold_{node} xring.{node} 0 {value:.6f}" for node, value in state["holds"].items()]
    senses = [f"hsense_{node} sense_{node} 0 vhold_{node} 1" for node in representatives + [supply]]
    steps = ["set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]
    for number, node in enumerate(representatives, start=1):
        steps += [f"noise v(sense_{node}) vcontrol {RING_SWEEP}", f"setplot noise{2 * number - 1}",
                  f"wrdata ring_{node}.txt onoise_spectrum"]
    if control_supply is not None:
        steps += [f"alter vhold_{supply} dc = {control_supply:.6f}",
                  f"noise v(sense_{supply}) vcontrol {CONTROL_SWEEP} 1",
                  f"setplot noise{2 * len(representatives) + 1}", "write control.raw"]
    name = f"ring_noise{index}"
    body = f"""
* reference held low; the switched capacitor is stood in by a resistor
vreference ref_source 0 0
{reference_pad("ref")}
{instance(text, "bias", "xbias", bias_nets())}
rswitched xbias.a 0 {switched:.6g}
ricp icp 0 35k

* Ring at its band and control. The output buffer and the divider's cell
* are left out: with every stage node held nothing past the ring's output
* inverters reaches a sensed current, and the cell's latch made each
* operating point 40 times dearer (1.9 against 0.05 s at tt).
{ring_bench.band_sources(band)}
vcontrol vctrl 0 dc {vc:.6f} ac 1
{lines}

* stage nodes and supply held at one point of the cycle, their currents sensed
{chr(10).join(holds)}
{chr(10).join(senses)}
"""
    # The operating point by KLU, from the transient's guesses
    title = f"* ring noise at held point {index}, band {band}"
    deck = header(env, title + ", operating point", NOISE_OPTIONS + " klu") + body + \
        f"\n{nodeset_lines(guesses)}\n.control\nop\nprint all\n.endc\n.end\n"
    log, _ = run_deck(env, f"{name}_op", deck, runs, ", operating point (KLU)")
    driven = {line.split()[1] for line in body.splitlines()
              if line[:1] in "vV" and len(line.split()) > 2 and line.split()[2] == "0"}
    solved = printed_nodes(log, driven | {"vdd"})
    if not solved:
        raise BenchError(f"{name}_op printed no node voltages")

    deck = header(env, title, NOISE_OPTIONS) + body + f"""
{nodeset_lines(solved)}
.control
{chr(10).join(steps)}
.endc
.end
"""
    _, folder = run_deck(env, name, deck, runs, f", {len(representatives) + (control_supply is not None)} noise runs")
    spectra = {node: jitter.read_noise_table(folder / f"ring_{node}.txt") for node in representatives}
    return spectra, (folder / "control.raw" if control_supply is not None else None)


def ring_noise_inputs(spectra, isf, states):
    """Each class's sensitivity and its representative's noise at the held phases."""
    result = {}
    for node, item in isf.items():
        tables = [spectra[index][node] for index in range(len(states))]
        frequency = tables[0]["frequency"]
        if any(not np.allclose(table["frequency"], frequency) for table in tables):
            raise BenchError(f"the noise runs of node {node} have different frequencies")
        result[node] = dict(item, noise_phase=[state["phases"][node] for state in states],
                            noise_frequency=frequency, noise=np.array([t["onoise_spectrum"] ** 2 for t in tables]))
    return result


def control_noise_input(path, ring):
    """Input-referred voltage noise (V^2/Hz) of the ring's control path and bias, its gain, and its largest devices.

    The stage devices also move the supply's sensed current at a held
    point, but their noise is the stage nodes' own and is counted there."""
    body, nodes, _, _ = ring
    vectors = jitter.read_ascii_raw(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"the control path's noise listing has no {name}")
    stage_devices = []
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Nn" and (words[1] in nodes or words[3] in nodes):
            stage_devices.append(f"n.xring.{words[0].lower()}")
    stage, missing = jitter.device_noise(vectors, stage_devices)
    if missing or stage is None:
        raise BenchError(f"the control path's listing lacks the stage devices {missing[:5]}")
    control = vectors["onoise_spectrum"] ** 2 - stage
    if np.any(control <= 0):
        raise BenchError("the stage devices account for all of the supply's sensed noise")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    devices = sorted({name[len("onoise_"):] for name in vectors if name.startswith("onoise_")
                      and (name + "_id" in vectors or name + "_thermal" in vectors)} - set(stage_devices))
    shares = []
    for frequency in (1e3, 1e7):
        at = int(np.argmin(np.abs(vectors["frequency"] - frequency)))
        largest = sorted(devices, key=lambda device: -vectors[f"onoise_{device}"][at])[:3]
        shares.append(f"at {vectors['frequency'][at]:.0e} Hz " + ", ".join(
            f"{device} {vectors[f'onoise_{device}'][at] ** 2 / control[at] * 100:.0f}%" for device in largest))
    return vectors["frequency"], control / gain ** 2, float(np.median(gain)), "; ".join(shares)


def measure_noise_sources(env, text, band, vc, trims, ring, bias, runs):
    """Sensitivities, stage and control-path noise of the ring, and pump noise, at one band and vc."""
    isf, states, period, mean_supply = measure_isf(env, text, band, vc, bias["start"], ring, runs)
    switched, pump_nodes = pump_operating_points(env, text, vc, trims, bias["icp"], runs)
    bias_nodes = {name: value for name, value in pump_nodes[(trims[0], "up")].items() if name.startswith("xbias.")}
    spectra, control = [], None
    for index, state in enumerate(states):
        found, raw = ring_noise(env, text, band, vc, ring, state, index, switched, bias_nodes,
                                mean_supply if index == 0 else None, runs)
        spectra.append(found)
        control = raw or control
    frequency, voltage, gain, shares = control_noise_input(control, ring)
    print(f"    control path: {gain * 1e6:.1f} uA/V from vctrl to the ring's supply; input noise "
          f"{np.sqrt(np.interp(1e3, frequency, voltage)) * 1e9:.0f} nV/rtHz at 1 kHz, "
          f"{np.sqrt(np.interp(1e7, frequency, voltage)) * 1e9:.1f} at 10 MHz; {shares}", flush=True)
    pumps = {(trim, state): pump_noise(env, text, vc, trim, state, switched, pump_nodes[(trim, state)], runs)
             for trim in trims for state in PUMP_STATES}
    return {"classes": ring_noise_inputs(spectra, isf, states), "control": (frequency, voltage), "pumps": pumps,
            "gain": gain}


def pump_noise_input(pumps, trim, duty):
    states = {}
    for state in PUMP_STATES:
        tables = pumps[(trim, state)]
        states[state] = {"duty": duty[state], "frequency": tables["vc"]["frequency"],
                         **{output: table["onoise_spectrum"] ** 2 for output, table in tables.items()}}
    return states


def jitter_budget(env, text, bias, sets, calibrated, runs, pattern):
    """Jitter of every pump set at N = 12.8, by source; an estimate, printed as such.

    The modulator's share comes from the RTL's ratios at N = 12.8 (pattern)."""
    cases, missing = jitter_cases(sets, calibrated)
    if missing:
        return None, missing
    ring = ring_leaf(text)
    print(f"  ring stage nodes {', '.join(ring[1])} on supply {ring[2]}; classes of like nodes: "
          + "; ".join(", ".join(members) for members in ring[3]), flush=True)
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set, so the resistors' thermal noise has no temperature") from None
    offsets = jitter.OFFSETS_HZ

    # Sensitivities and device noise, once for each band and control voltage
    measured = {}
    for key in sorted({(case["band"], round(case["vc"], 6)) for case in cases.values()}):
        band, vc = key
        trims = sorted({case["trim"] for case in cases.values() if (case["band"], round(case["vc"], 6)) == key})
        print(f"  band {band} at vc {vc:.4f} V: kicks into the ring, noise at {NOISE_PHASES} held points of its "
              f"cycle and of its control path, and the pump's at trim {', '.join(map(str, trims))}", flush=True)
        measured[key] = measure_noise_sources(env, text, band, vc, trims, ring, bias, runs)

    # Free-running ring noise, the same for every pump set at a band and vc
    for key, sources in measured.items():
        carrier = JITTER_RATIO * REFERENCE_HZ
        kvco_hz = next(case["kvco_hz"] for case in cases.values() if (case["band"], round(case["vc"], 6)) == key)
        sources["ring"] = jitter.ring_stage_noise(offsets, sources["classes"], carrier)
        sources["ring_control"] = jitter.frequency_noise_to_phase(offsets, *sources["control"], kvco_hz)
        print(f"  free-running ring at 1 MHz, band {key[0]}: stages "
              f"{jitter.dbc_from_psd(np.interp(1e6, offsets, sources['ring'])):.1f} dBc/Hz, control path "
              f"{jitter.dbc_from_psd(np.interp(1e6, offsets, sources['ring_control'])):.1f} dBc/Hz (K_I = K_VCO "
              f"over the path's gain, {kvco_hz / sources['gain'] * 1e-12:.2f} MHz/uA)", flush=True)

    # Every pump set through its own loop
    results, shaped_sets = {}, {}
    ratios, mean = pattern
    for label, case in cases.items():
        sources = measured[(case["band"], round(case["vc"], 6))]
        carrier = case["target"]
        phase = jitter.modulator_sequence(case["loop"], case["f_ref"], ratios, mean)
        lines = jitter.modulator_lines(phase[modulator.WARM_CYCLES:], case["f_ref"])
        up, down, lag = jitter.detector_duty(phase, ratios, mean, case["f_ref"], case["loop"]["reset_s"],
                                             modulator.WARM_CYCLES)
        print(f"  {label}, band {case['band']}, trim {case['trim']}, vc {case['vc']:.4f} V: mean lag "
              f"{lag * 1e12:+.2f} ps, up sources on {up * 100:.2f}% and down sources {down * 100:.2f}% of the "
              f"period", flush=True)
        inputs = {
            "ring": sources["ring"],
            "control": sources["ring_control"],
            "filter": (case["kvco_hz"] / offsets) ** 2 * sum(jitter.resistor_noise(offsets, case["values"],
                                                                                    temperature).values()),
            "pump": jitter.pump_input_noise(offsets, case["values"],
                                            pump_noise_input(sources["pumps"], case["trim"], {"up": up, "dn": down})),
            "reference": np.full(len(offsets), jitter.psd_from_dbc(jitter.REFERENCE_FLOOR_DBC)),
            "detector": np.full(len(offsets), jitter.psd_from_dbc(jitter.DETECTOR_FLOOR_DBC)),
        }
        shaped = jitter.output_spectra(offsets, case["values"], case["f_ref"], JITTER_RATIO, inputs)
        result = jitter.summary(offsets, shaped, carrier, jitter.band_power(*lines))
        results[label] = result
        shaped_sets[label] = (shaped, lines)
        print(f"    {label}: " + ", ".join(f"{jitter.LABELS[name]} {result[name] * 1e12:.3f} ps"
                                            for name in jitter.SOURCES + ("modulator",))
              + f"; total {result['total'] * 1e12:.3f} ps", flush=True)

    return (results, shaped_sets), []


def plot_jitter(env, results, shaped_sets):
    """Phase noise by source for the worst pump set; the plain tt run copies it into doc/plots."""
    label, _ = jitter.worst_set(results)
    shaped, modulator = shaped_sets[label]
    corner = env["SIGNOFF_CORNER"]
    folder = Path(env["SIGNOFF_DIR"])
    title = (f"Phase noise at 3.2 GHz (N = 12.8), {corner} corner, {label}: an estimate from the model's loop\n"
             f"with schematic sensitivities (ring kicks, .noise at held points) and stated reference and detector "
             f"floors")
    path = jitter.plot(folder / f"phase_noise_{corner}.png", jitter.OFFSETS_HZ, shaped, modulator, title)

    # Copy the plain typical run only, as the ring bench does with its plot
    if corner == "tt" and folder.name == corner:
        target = ROOT / "doc" / "plots" / "phase_noise_tt.png"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(path.read_bytes())
    return path

def common_fits(env, measured, ladder, trim_currents, text):
    vdd = vdd_value(env)
    ring, departure = fit.ring_table(measured, vdd, SHAPE_BAND)
    print(f"ring table: largest departure of a band from band {SHAPE_BAND}'s shape {departure * 100:.2f}%")
    trim = fit.trim_scale(trim_currents)
    print("trim scale " + " ".join(f"{value:.4f}" for value in trim) + f" (main up current at code 3 "
          f"{trim_currents[3] * 1e6:.2f} uA)")
    level_set = fit.levels(ladder["lo"], ladder["mid"], ladder["hi"], vdd)
    print(f"levels V_lo {level_set['lo']:.4f} V, V_mid {level_set['mid']:.4f} V, V_hi {level_set['hi']:.4f} V")
    filter_ = fit.filter_values(text, env["SIGNOFF_RSCALE"], env["SIGNOFF_CSCALE"])
    print("filter " + ", ".join(f"{key.upper()} {value:.4g}" for key, value in filter_.items()))
    return ring, trim, level_set, filter_


def pump_extremes(pump):
    highest, lowest, nets = fit.extreme_seeds(pump, SEEDS, PUMP_LEVELS)
    print(f"net pump current: no mismatch {fit.net_current(pump, None, PUMP_LEVELS) * 1e6:.3f} uA, "
          f"highest seed {highest} {nets[highest] * 1e6:.3f} uA, lowest seed {lowest} {nets[lowest] * 1e6:.3f} uA")
    return highest, lowest


def fitted_params(env, measured, ladder, trim_currents, divider, top, text, pump):
    """The model's params for no mismatch and for the highest and lowest net-current seeds."""
    ring, trim, level_set, filter_ = common_fits(env, measured, ladder, trim_currents, text)
    divider_fmax, found = divider
    for ratio, (passed, failed) in found.items():
        print(f"divider at ratio {ratio}: counts at {passed / 1e9:.3f} GHz"
              + (f", miscounts at {failed / 1e9:.3f} GHz" if failed else ", its first trial"))
    print(f"divider maximum input taken as {divider_fmax / 1e9:.3f} GHz, {divider_fmax / top:.2f} times "
          f"the limited ring top (a lower bound)")
    highest, lowest = pump_extremes(pump)
    print(f"reset overlap of up and down taken as the plan's {PFD_RESET_S * 1e12:.0f} ps, not measured here")
    sets = {}
    for label, seed in (("no mismatch", None), (f"seed {highest}", highest), (f"seed {lowest}", lowest)):
        sets[label] = fit.build_params(env["SIGNOFF_CORNER"], vdd_value(env), REFERENCE_HZ, ring, divider_fmax,
                                       fit.pump_table(pump, seed, PUMP_LEVELS), trim, filter_, level_set,
                                       PFD_RESET_S)
        sets[label]["seed"] = seed
        sets[label]["net_current"] = {None: "nominal", highest: "highest", lowest: "lowest"}[seed]
    return sets


def keep_params(folder, sets):
    """Write each pump set's params beside the model runs, for reading after the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for label, params in sets.items():
        (folder / f"params_{label.replace(' ', '_')}.json").write_text(json.dumps(params, indent=1))


def withheld(name, reasons):
    print(f"{name} is not printed: " + "; ".join(reasons), flush=True)


def print_failures(section, failed):
    if failed:
        print(f"  {section} leaves out the targets that failed calibration: " + "; ".join(failed), flush=True)


def loop_mode(env, runs):
    """Measure and fit only what the loop bench needs, then run it on the highest net-current seed."""
    print("loop mode: no divider search, loop gain, settling or spur, and one calibration (N = 12.8, highest "
          "net-current seed); the ring, levels, filter, pump and trim are measured as in the model bench", flush=True)
    measured, ladder, trim_currents, _, top, text = measure_blocks(env, runs, divider=False)
    pump = measure_pump(env, runs)
    with runs.part("fits"):
        ring, trim, level_set, filter_ = common_fits(env, measured, ladder, trim_currents, text)
        highest, _ = pump_extremes(pump)
        print(f"divider maximum input not measured in loop mode: the model's divider check is given the "
              f"limited ring top, {top / 1e9:.3f} GHz", flush=True)
        params = fit.build_params(env["SIGNOFF_CORNER"], vdd_value(env), REFERENCE_HZ, ring, top,
                                  fit.pump_table(pump, highest, PUMP_LEVELS), trim, filter_, level_set, PFD_RESET_S)
        params["seed"] = highest

    # Calibrate 3.2 GHz in the model, so the loop runs at the logic's codes
    with runs.part("calibration"):
        model_runs = ModelRuns(Path(env["SIGNOFF_DIR"]) / "model", runs)
        result = model_runs.run("calibrate", params, {"name": "calibrate", "ratio": LOOP_RATIO})
        if result["cal_failed"]:
            raise RuntimeError(f"the logic's calibration in the model failed at N = {LOOP_RATIO} for seed {highest}")
        params["codes"] = {"band": result["band"], "trim": result["trim"]}
        print(f"calibration in the model at N = {LOOP_RATIO}, seed {highest}: band {result['band']}, "
              f"trim {result['trim']}", flush=True)
    runs.report(f"loop mode before the loop bench, seed {highest}")

    import loop as loop_bench
    print(f"loop bench on the pump currents and mismatch draws of seed {highest}, the highest net current",
          flush=True)
    loop_bench.run(env, params, runs)
    runs.report("loop mode")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="store_true",
                        help="measure only what the loop bench needs, then run it")
    arguments = parser.parse_args(argv)
    env = environment()
    print(f"model bench: corner {env['SIGNOFF_CORNER']}, vdd {vdd_value(env)} V", flush=True)
    runs = Runs()
    if arguments.loop:
        loop_mode(env, runs)
        return

    # Measure the blocks on transistors and fit the model
    bias = {}
    measured, ladder, trim_currents, divider, top, text = measure_blocks(env, runs, bias=bias)
    pump = measure_pump(env, runs)
    with runs.part("fits"):
        sets = fitted_params(env, measured, ladder, trim_currents, divider, top, text, pump)
    nominal = sets["no mismatch"]
    model_runs = ModelRuns(Path(env["SIGNOFF_DIR"]) / "model", runs)
    keep_params(model_runs.folder, sets)

    # Run the logic's calibration in the model for a target in every band
    with runs.part("calibrations"):
        targets = band_targets(nominal["ring"], REFERENCE_HZ, nominal["levels"])
        print("calibration in the model, targets N " + ", ".join(f"{ratio:.4f}" for ratio in targets), flush=True)
        calibrated = calibrate_all(model_runs, sets, targets)
        failed = calibration_failures(calibrated)
        model_runs.report("calibrate")

    # Loop gain at each calibrated band and trim
    with runs.part("loop gain"):
        print("loop gain at vc 0.2 and 0.5 V, up and down events apart", flush=True)
        print_failures("the loop gain", failed)
        cases = loop_cases(sets, calibrated)
        everything = [case for label in sets for case in cases[label]]
        every = worst_loop(everything) if everything else None
        least = worst_loop(cases["no mismatch"]) if cases["no mismatch"] else None
        for key, unit, index, scale in (("bw_min", "MHz", 1, 1e-6), ("bw_max", "MHz", 1, 1e-6),
                                        ("pm_min", "deg", 2, 1.0)):
            if every:
                print(f"  {key}: {every[key][index] * scale:.2f} {unit} ({every[key][0]})"
                      + (f"; no mismatch {least[key][index] * scale:.2f} {unit} ({least[key][0]})" if least else ""))

    # Settling after a DVFS step between 2.0 and 4.0 GHz
    with runs.part("settle runs"):
        print("DVFS steps in the model, settling to 100 ppm, codes from the calibrated targets", flush=True)
        print_failures("the choice of codes", failed)
        settles, unsettled, left_out = settle_runs(model_runs, sets, calibrated)
        model_runs.report("dvfs_step")

    # The modulator's own ratios, from its RTL in Icarus
    with runs.part("modulator"):
        print("modulator ratios for the spur and the jitter budget, from the RTL", flush=True)
        patterns = {ratio: rtl_pattern(env, ratio) for ratio in sorted({SPUR_RATIO, JITTER_RATIO})}

    # Fractional spur at 3.2 GHz
    with runs.part("spur"):
        print(f"fractional spur at N = {SPUR_RATIO}, one whole period of the RTL modulator's pattern at the "
              f"reference rate", flush=True)
        spurs, spurless = spur_cases(sets, calibrated, patterns[SPUR_RATIO])

    # Jitter at 3.2 GHz, an estimate from sensitivities and device noise
    with runs.part("jitter budget"):
        print(f"jitter budget at N = {JITTER_RATIO}: ring impulse sensitivity from kicks, device noise from "
              f".noise at held points, shaped by each pump set's loop", flush=True)
        budget, jitterless = jitter_budget(env, text, bias, sets, calibrated, runs, patterns[JITTER_RATIO])
        if budget:
            print(f"  plot: {plot_jitter(env, *budget)}", flush=True)

    # Figures
    runs.report("model bench")
    print("Figures from the model with the fitted blocks at this corner, worst over no mismatch and the highest "
          "and lowest net-current seeds (settle_us over no mismatch and the lowest), over the targets that "
          "calibrated; the no-mismatch figure follows each.")
    print(f"cal_failures = {len(failed)}")
    if every and least:
        print(f"bw_min_mhz = {every['bw_min'][1] / 1e6:.3f}")
        print(f"bw_min_mhz_nominal = {least['bw_min'][1] / 1e6:.3f}")
        print(f"bw_max_mhz = {every['bw_max'][1] / 1e6:.3f}")
        print(f"bw_max_mhz_nominal = {least['bw_max'][1] / 1e6:.3f}")
        print(f"pm_min_deg = {every['pm_min'][2]:.2f}")
        print(f"pm_min_deg_nominal = {least['pm_min'][2]:.2f}")
    else:
        withheld("the loop bandwidth and margin", ["no target calibrated" + (" with no mismatch" if every else "")])
    if unsettled:
        withheld("settle_us", unsettled)
    else:
        if left_out:
            print("settle_us leaves out the pump sets that ran no step: " + "; ".join(left_out))
        print(f"settle_us = {slowest(settles) * 1e6:.3f}")
        if settles["no mismatch"]:
            print(f"settle_us_nominal = {slowest(settles, ['no mismatch']) * 1e6:.3f}")
    if spurless:
        withheld("frac_spur_dbc", spurless)
    else:
        print(f"frac_spur_dbc = {highest_spur(spurs):.2f}")
        print(f"frac_spur_dbc_nominal = {highest_spur(spurs, ['no mismatch']):.2f}")
    if jitterless:
        withheld("jitter_ps", jitterless)
    else:
        results = budget[0]
        label, worst = jitter.worst_set(results)
        print(f"jitter_ps and jitter_nominal_ps are estimates, not simulated random jitter: ring impulse "
              f"sensitivities from kicks and device noise from .noise at held points, the modulator's quantization "
              f"noise, and stated reference and detector floors, through the model's loop ({label} is the worst)")
        print(f"jitter_ps = {worst * 1e12:.3f}")
        print(f"jitter_nominal_ps = {results['no mismatch']['total'] * 1e12:.3f}")


def command(argv=None):
    """The bench as a command: 0, or the plain message that ends it non-zero."""
    try:
        main(argv)
    except (RuntimeError, ValueError) as error:
        return f"model bench failed: {error}"
    return 0


if __name__ == "__main__":
    sys.exit(command())
