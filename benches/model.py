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
from model import fit, linear_loop, sim, spur  # noqa: E402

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
RING_STARTUP = 0.5e-9
# Across the model bench's tt, ss and ff runs, every band ran at 0.88 to 1.09
# times band 7 scaled down by 1.14 a band, so the short bands' holds take a
# floor at 0.8 of that once band 7 has run. They hold 3.2 periods of it.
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
    scaled down by 1.14 a band."""
    volts = [vdd if level == "vdd" else level for level in levels]
    holds = []
    for volt in volts:
        floor = 1.0e9 * 1.14 ** band * (1 + 0.8 * min(volt, 0.6))
        if shape is not None:
            reference = float(np.interp(volt, shape["vc"], shape["f"]))
            floor = max(floor, SHAPE_SHARE * reference * 1.14 ** (band - SHAPE_BAND))
        holds.append(ring_bench.SETTLE + 3.2 / floor)
    return holds


def ring_deck(env, text, band, levels, holds, bias_start):
    points, stop = ring_bench.staircase(holds, levels, RING_STARTUP)
    step = 1.0 / (50 * 3.0e9 * 1.14 ** band)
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
        frequency, _ = ring_bench.level_frequencies(data["time"], data["v(outp)"], data["v(outn)"], vdd,
                                                    holds, band, levels, RING_STARTUP)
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

def measure_blocks(env, runs, divider=True):
    vdd = vdd_value(env)
    text = netlist_text(env)
    with runs.part("bias orbit"):
        print("bias leaf onto its orbit", flush=True)
        bias_start, icp = settle_bias(env, text, runs)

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


def spur_cases(sets, calibrated):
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
        integer = int(SPUR_RATIO)
        level, offset = spur.fractional_spur(loop, params["f_ref"], integer, round((SPUR_RATIO - integer) * 65536))
        text = f"{label}, band {band}, trim {trim}, vc {vc:.3f} V"
        print(f"  {text}: largest line {level:.1f} dBc at {offset / 1e3:.1f} kHz", flush=True)
        cases.append((label, text, level))
    return cases, missing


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
    measured, ladder, trim_currents, divider, top, text = measure_blocks(env, runs)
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

    # Fractional spur at 3.2 GHz
    with runs.part("spur"):
        print(f"fractional spur at N = {SPUR_RATIO}, one whole modulator period at the reference rate", flush=True)
        spurs, spurless = spur_cases(sets, calibrated)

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


def command(argv=None):
    """The bench as a command: 0, or the plain message that ends it non-zero."""
    try:
        main(argv)
    except (RuntimeError, ValueError) as error:
        return f"model bench failed: {error}"
    return 0


if __name__ == "__main__":
    sys.exit(command())
