#!/usr/bin/env python3
# Charge pump currents with mismatch

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import mismatch, signals, spice  # noqa: E402

KITCELLS = ROOT / "build" / "netlist" / "kitcells.spice"
CELLS = ("bias", "pfd", "pump")
SEEDS = tuple(range(1, 33))
LEVELS = (0.2, 0.35, 0.5)
TRIM = 3

# Nominal currents at trim 3, signed as delivered to vc or vx
I_CPM = 40e-6
I_CPS = 30e-6
NOMINAL = {"main_up": I_CPM, "main_dn": -I_CPM, "aux_up": -I_CPS, "aux_dn": I_CPS,
           "net_up": 0.25 * I_CPM, "net_dn": -0.25 * I_CPM}
PUMP_CURRENTS = ("main_up", "main_dn", "aux_up", "aux_dn")
NET_CURRENTS = ("net_up", "net_dn")

# Reference at 250 MHz through the 50 ohm pad, divider through 1 kOhm
PERIOD = 4e-9
EDGE = 20e-12
REFERENCE_PAD = ("50", "10f")
DIVIDER_SOURCE = ("1k", "3f")
OUTPUT_LEVEL = 0.35

# Each level has two instances.  In the up instance the reference rises at
# time zero while the divider stays low, and in the down instance the
# divider rises while the reference stays low.  The detector is already
# enabled at time zero, so the edges and the start of the run share one
# burst of time points.
ENABLE_STOP = 0.2e-9
CURRENT_SETTLE = 0.5e-9
WINDOW = (EDGE + CURRENT_SETTLE, EDGE + CURRENT_SETTLE + 0.4e-9)
STOP = WINDOW[1] + 10e-12
KINDS = ("up", "dn")
FLATNESS = 0.003
SMALLEST = 0.25
LOW, HIGH = 0.1, 0.9
NODESET_WIDTH = 40

# Periodic steady state of the bias leaf.  Its switched-capacitor half
# draws current only while the reference runs, so its operating point lies
# far from its orbit.  Newton steps on the slow nodes over SHOOT_CYCLES
# reference periods bring the nominal onto its orbit, each step limited to
# LARGEST_MOVE because unlimited steps from the operating point diverged at
# tt.
# Each seed then starts from its own operating point moved by the
# nominal's offset and is corrected by Newton steps of its own.
SHOOT_CYCLES = 1
NOMINAL_STEPS = 12
NEWTON_STEPS = 4
LARGEST_MOVE = 10e-3
PERTURBATION = 2e-3
SLOW_NODES = ("g", "a")
GATE_TOLERANCE = 20e-6
NODE_TOLERANCE = 1e-3
ICP_LOAD = 0.3

# abstol 100 pA, because the sources of thousands of units cannot settle a
# current to 1 pA and the runs stopped with a time step too small; rshunt,
# because without it the operating point at ff and -40 C does not converge.
# The event runs take chgtol 1e-15 and KLU, which cut their cost by a third
# and moved no current of a seed's run at tt by more than 0.01%.  KLU is
# kept out of the other runs, because its gmin stepping failed on the bias
# leaf's first operating point at ff, while every event run starts from
# full nodesets.
OPTIONS = "method=gear chgtol=1e-16 abstol=1e-10 rshunt=1e10"
EVENT_OPTIONS = "method=gear chgtol=1e-15 abstol=1e-10 rshunt=1e10 klu"


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    if not KITCELLS.is_file():
        raise BenchError(f"{KITCELLS} is missing: run make netlist first")
    return {name: os.environ[name] for name in names}


# Figures

def net_currents(currents):
    """Net integral currents from the four pump currents, each signed as delivered."""
    missing = [name for name in PUMP_CURRENTS if name not in currents]
    if missing:
        raise signals.MeasureError(f"pump currents missing: {missing}")
    values = {name: float(currents[name]) for name in PUMP_CURRENTS}
    if not all(np.isfinite(value) for value in values.values()):
        raise signals.MeasureError(f"pump currents not finite: {values}")
    return {"net_up": values["main_up"] + values["aux_up"], "net_dn": values["main_dn"] + values["aux_dn"]}


def net_error_pct(currents):
    """|net - 0.25 I_CPM| / (0.25 I_CPM) for up and down events, in percent."""
    nets = net_currents(currents)
    return {name: abs(nets[name] - NOMINAL[name]) / abs(NOMINAL[name]) * 100 for name in NET_CURRENTS}


def each_error_pct(currents):
    """Each pump current against its nominal, in percent."""
    net_currents(currents)
    return {name: abs(currents[name] - NOMINAL[name]) / abs(NOMINAL[name]) * 100 for name in PUMP_CURRENTS}


def relative_pct(currents, reference):
    """Signed change of every current and net current against a reference set, in percent."""
    values = dict(currents, **net_currents(currents))
    base = dict(reference, **net_currents(reference))
    changes = {}
    for name in PUMP_CURRENTS + NET_CURRENTS:
        if base[name] == 0:
            raise signals.MeasureError(f"reference {name} is zero")
        changes[name] = (values[name] - base[name]) / abs(base[name]) * 100
    return changes


def worst(results, figure):
    """Largest value of a per-point figure over seeds and levels: (value, seed, level, name)."""
    best = None
    for seed, by_level in results.items():
        if not by_level:
            raise signals.MeasureError(f"seed {seed}: no levels")
        for level, currents in by_level.items():
            for name, value in figure(currents).items():
                if not np.isfinite(value):
                    raise signals.MeasureError(f"seed {seed}, {level} V, {name}: {value}")
                if best is None or abs(value) > abs(best[0]):
                    best = (value, seed, level, name)
    if best is None:
        raise signals.MeasureError("no results to choose from")
    return best


def plateau(time, current, window, points=200):
    """Mean current over a window, refused unless both halves agree within FLATNESS."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start, stop = window
    if not (stop > start):
        raise signals.MeasureError(f"empty window {start:.4g} to {stop:.4g} s")
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise signals.MeasureError("time and current must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise signals.MeasureError("current holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise signals.MeasureError("time must increase")
    if time[0] > start or time[-1] < stop:
        raise signals.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    if np.count_nonzero((time > start) & (time < stop)) < 3:
        raise signals.MeasureError(f"fewer than three time points in {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, points)
    values = np.interp(grid, time, current)
    first, second = values[:points // 2].mean(), values[points // 2:].mean()
    mean = values.mean()
    if abs(first - second) > FLATNESS * max(abs(mean), 1e-6):
        raise signals.MeasureError(f"current not settled in {start * 1e9:.2f} to {stop * 1e9:.2f} ns: "
                                   f"halves {first * 1e6:.4f} and {second * 1e6:.4f} uA")
    return float(mean)


def newton_steps(residuals, jacobian):
    """Newton step of each start state, from its residual over the shooting run."""
    jacobian = np.asarray(jacobian, dtype=float)
    if jacobian.shape != (len(SLOW_NODES), len(SLOW_NODES)) or not np.all(np.isfinite(jacobian)):
        raise signals.MeasureError(f"bad shooting Jacobian {jacobian}")
    if abs(np.linalg.det(jacobian)) < 1e-12:
        raise signals.MeasureError(f"singular shooting Jacobian {jacobian}")
    steps = {}
    for name, residual in residuals.items():
        residual = np.asarray(residual, dtype=float)
        if residual.shape != (len(SLOW_NODES),) or not np.all(np.isfinite(residual)):
            raise signals.MeasureError(f"{name}: bad residual {residual}")
        steps[name] = -np.linalg.solve(jacobian, residual)
    return steps


def limited(move, largest=LARGEST_MOVE):
    """A move scaled down, direction kept, so that no node moves by more than largest."""
    move = np.asarray(move, dtype=float)
    size = float(np.max(np.abs(move)))
    return move if size <= largest else move * (largest / size)


def converged(move):
    return abs(move[0]) < GATE_TOLERANCE and bool(np.all(np.abs(move) < NODE_TOLERANCE))


def broyden(jacobian, move, change):
    """Jacobian updated by the secant of the last step (Broyden's good update)."""
    move = np.asarray(move, dtype=float)
    length = float(move @ move)
    if length == 0:
        return np.asarray(jacobian, dtype=float)
    return jacobian + np.outer(np.asarray(change, dtype=float) - jacobian @ move, move) / length


# Netlist handling

def tag(seed):
    return "nominal" if seed is None else f"s{seed}"


def subckt_header(text):
    lines = text.split("\n")
    words = lines[0].split()
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    if len(words) < 3 or words[0].lower() != ".subckt":
        raise BenchError(f"not a .subckt line: {lines[0]}")
    return words


def ports(text):
    """Port names of a leaf, in order, from its .subckt line."""
    return [word for word in subckt_header(text)[2:] if "=" not in word]


def internal_nets(text):
    """Nets of a leaf that are not its ports, in order of appearance."""
    own = set(ports(text))
    nets = []
    for line in text.split("\n")[1:]:
        words = line.split()
        if not words or words[0][0] in "*+" or words[0].lower().startswith(".ends"):
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(words[0][0].lower())
        if count is None:
            raise BenchError(f"cannot read the leaf line: {line}")
        nets += [net for net in words[1:1 + count] if net not in own and net not in nets and net != "0"]
    return nets


def leaves(netlist):
    """The .subckt text of each cell, from the files that the netlist includes."""
    found = {}
    for path in mismatch.subckt_netlist_files(netlist):
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", path.read_text()):
            found[match.group(1).lower()] = match.group(0)
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise BenchError(f"no .subckt for {', '.join(missing)} in the files of {netlist}")
    return {cell: found[cell] for cell in CELLS}


def variant(text, cell, seed):
    """A leaf renamed for one seed, with that seed's threshold draws."""
    drawn = text if seed is None else mismatch.apply(text, seed)
    return re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {cell}_{tag(seed)}", drawn, count=1)


def instance(name, cell, order, nets):
    """An instance line that connects every port by name."""
    unknown = [port for port in order if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports the bench does not drive: {', '.join(unknown)}")
    return f"x{name} " + " ".join(nets[port] for port in order) + f" {cell}"


def trim_nets():
    return {f"trim{bit}": "vdd" if TRIM >> bit & 1 else "0" for bit in range(3)}


def bias_nets(suffix):
    return {"ref": f"ref_{suffix}", "en": "vdd", "icp": f"icp_{suffix}", "ilim": f"ilim_{suffix}",
            "iring": f"iring_{suffix}", "vmid": f"vmid_{suffix}", "vlo": f"vlo_{suffix}",
            "vhi": f"vhi_{suffix}", "vdd": "vdd", "vss": "0"}


def pfd_nets(suffix):
    return {"ref": f"ref_{suffix}", "fdiv": f"fdiv_{suffix}", "en": f"en_{suffix}",
            "up": f"up_{suffix}", "upb": f"upb_{suffix}", "dn": f"dn_{suffix}", "dnb": f"dnb_{suffix}",
            "vdd": "vdd", "vss": "0"}


def pump_nets(suffix):
    return dict({"up": f"up_{suffix}", "upb": f"upb_{suffix}", "dn": f"dn_{suffix}", "dnb": f"dnb_{suffix}",
                 "aux_en": "vdd", "cal": "0", "ibias": f"ibias_{suffix}", "vc": f"vc_{suffix}",
                 "vx": f"vx_{suffix}", "vdd": "vdd", "vss": "0"}, **trim_nets())


def reference_pad(suffix, source="ref_source"):
    resistance, capacitance = REFERENCE_PAD
    return f"rref_{suffix} {source} ref_{suffix} {resistance}\ncref_{suffix} ref_{suffix} 0 {capacitance}"


def bias_outputs(suffix, icp_load=None):
    lines = [f"vilim_{suffix} ilim_{suffix} 0 {OUTPUT_LEVEL}", f"viring_{suffix} iring_{suffix} 0 {OUTPUT_LEVEL}"]
    if icp_load is not None:
        lines.append(f"vicp_{suffix} icp_{suffix} 0 {icp_load}")
    return "\n".join(lines)


def reference_source():
    """The running reference, which rises at time zero as in the event runs."""
    return f"vref ref_source 0 pulse(0 {{vdd}} 0 {EDGE:.4e} {EDGE:.4e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})"


def deck(title, env, cells, body, options, stop, vectors, data_name, raw=False):
    """A deck around the given leaf texts, writing the vectors at every time point."""
    return "\n".join([
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {KITCELLS}",
        *cells,
        "vsupply vdd 0 {vdd}",
        body,
        f".options {options}",
        ".control",
        f"tran 1p {stop:.6e} 0 100p",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_name}.dat {' '.join(vectors)}",
        *([f"write {data_name}.raw"] if raw else []),
        ".endc",
        ".end",
        ""])


def simulate(env, name, text, stop, vectors, runs):
    """Run a deck in its own folder; a failed run fails the bench."""
    folder = Path(env["SIGNOFF_DIR"]) / f"pump_{name}"
    _, cpu = spice.run(text, folder, name)
    runs.append((name, cpu))
    data = spice.read_wrdata(folder / f"{name}.dat", vectors)
    spice.check_end(data["time"], stop, folder / f"{name}.sp")
    print(f"  {name}: {stop * 1e9:.1f} ns simulated, {cpu / 60:.2f} CPU minutes", flush=True)
    return data


def read_state(path, last=False):
    """Every node voltage at the first or the last point of a binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing raw file {path}")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    header = content[:marker].decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path}: unreadable raw header") from None
    if not any(line.startswith("Flags: real") for line in header):
        raise spice.SimulationError(f"{path}: not real data")
    data = content[marker + len(b"Binary:\n"):]
    if points < 1 or len(data) < count * points * 8:
        raise spice.SimulationError(f"{path}: {len(data)} bytes of data for {points} points of {count} vectors")
    point = points - 1 if last else 0
    values = np.frombuffer(data[point * count * 8:(point + 1) * count * 8], dtype="<f8")
    if names[0] != "time" or not np.all(np.isfinite(values)) or (point == 0 and values[0] != 0):
        raise spice.SimulationError(f"{path}: point {point} is not a finite state")
    return {name[2:-1]: float(value) for name, value in zip(names, values) if name.startswith("v(")}


# Bias leaf on its orbit

def bias_body(texts, starts, seeds, nodeset=None):
    """Bias instances with loads on their outputs; starts maps instance suffix to (seed, state or None)."""
    order = ports(texts["bias"])
    lines = [reference_source()]
    for suffix, (seed, state) in starts.items():
        lines += [reference_pad(suffix),
                  instance(f"bias_{suffix}", f"bias_{tag(seed)}", order, bias_nets(suffix)),
                  bias_outputs(suffix, ICP_LOAD)]
        if state is not None:
            lines.append(slow_start(f"xbias_{suffix}", state))
        if nodeset:
            lines.append(".nodeset " + " ".join(f"v(xbias_{suffix}.{net})={value:.7f}"
                                                for net, value in nodeset.items()))
        seeds.add(seed)
    return "\n".join(lines)


def slow_start(name, state):
    return ".ic " + " ".join(f"v({name}.{node})={value:.7f}" for node, value in zip(SLOW_NODES, state))


def ordered(seeds):
    return sorted(seeds, key=lambda seed: -1 if seed is None else seed)


def bias_run(env, texts, name, starts, stop, runs, nodeset=None, extra=()):
    seeds = set()
    body = bias_body(texts, starts, seeds, nodeset)
    cells = [variant(texts["bias"], "bias", seed) for seed in ordered(seeds)]
    vectors = [f"v(xbias_{suffix}.{node})" for suffix in starts for node in SLOW_NODES + tuple(extra)]
    vectors += [f"i(vicp_{suffix})" for suffix in starts]
    text = deck(f"* bias leaf orbit: {name}", env, cells, body, OPTIONS, stop, vectors, name)
    return simulate(env, name, text, stop, vectors, runs)


def shoot(env, texts, name, starts, runs, guesses):
    """Residual of each start state over SHOOT_CYCLES reference periods."""
    data = bias_run(env, texts, name, starts, SHOOT_CYCLES * PERIOD, runs, nodeset=guesses)
    return {suffix: np.array([data[f"v(xbias_{suffix}.{node})"][-1] for node in SLOW_NODES]) - state
            for suffix, (_, state) in starts.items()}


def nominal_orbit(env, texts, start, runs, guesses):
    """Limited Newton steps from the nominal's operating point, each with a difference Jacobian."""
    state = np.asarray(start, dtype=float)
    for step in range(1, NOMINAL_STEPS + 1):
        starts = {"nominal": (None, state)}
        for index, node in enumerate(SLOW_NODES):
            starts[f"nominal_{node}"] = (None, state + PERTURBATION * np.eye(len(SLOW_NODES))[index])
        residual = shoot(env, texts, f"bias_nominal{step}", starts, runs, guesses)
        jacobian = np.column_stack([(residual[f"nominal_{node}"] - residual["nominal"]) / PERTURBATION
                                    for node in SLOW_NODES])
        move = limited(newton_steps({"nominal": residual["nominal"]}, jacobian)["nominal"])
        state = state + move
        print(f"    nominal Newton step {step}: gate {state[0]:.5f} V after a move of {move[0] * 1e6:.1f} uV",
              flush=True)
        if converged(move):
            return state, jacobian
    raise BenchError(f"nominal bias not on its orbit after {NOMINAL_STEPS} Newton steps")


def bias_orbits(env, texts, seeds, runs):
    """Start state of the slow bias nodes on each seed's orbit, at the phase of time zero."""
    nets = internal_nets(texts["bias"])

    # Find the operating points, the nominal's first to guide the seeds'
    data = bias_run(env, texts, "bias_nominal_operating", {"nominal": (None, None)}, 2e-12, runs,
                    extra=[net for net in nets if net not in SLOW_NODES])
    operating = {net: float(data[f"v(xbias_nominal.{net})"][0]) for net in nets}
    guesses = {net: value for net, value in operating.items() if net not in SLOW_NODES}
    nominal = np.array([operating[node] for node in SLOW_NODES])
    drawn = {tag(seed): (seed, None) for seed in seeds if seed is not None}
    starts = {}
    if drawn:
        data = bias_run(env, texts, "bias_operating", drawn, 2e-12, runs, nodeset=operating)
        starts = {seed: np.array([data[f"v(xbias_{suffix}.{node})"][0] for node in SLOW_NODES])
                  for suffix, (seed, _) in drawn.items()}

    # Bring the nominal onto its orbit, then move each seed by the same
    # offset and correct it with the nominal's Jacobian and its own secants
    orbit, jacobian = nominal_orbit(env, texts, nominal, runs, guesses)
    states = {None: orbit}
    states.update({seed: start + orbit - nominal for seed, start in starts.items()})
    pending = set(starts)
    jacobians = {seed: jacobian for seed in pending}
    previous = {}
    for step in range(1, NEWTON_STEPS + 1):
        if not pending:
            break
        residual = shoot(env, texts, f"bias_shoot{step}",
                         {tag(seed): (seed, states[seed]) for seed in ordered(pending)}, runs, guesses)
        moves = {}
        for seed in ordered(pending):
            start, error = states[seed], residual[tag(seed)]
            if seed in previous:
                jacobians[seed] = broyden(jacobians[seed], start - previous[seed][0], error - previous[seed][1])
            previous[seed] = (start, error)
            moves[seed] = newton_steps({tag(seed): error}, jacobians[seed])[tag(seed)]
            states[seed] = start + moves[seed]
        done = {seed for seed, move in moves.items() if converged(move)}
        largest = max(abs(move[0]) for move in moves.values())
        print(f"    Newton step {step}: largest gate move {largest * 1e6:.1f} uV, "
              f"{len(done)} of {len(moves)} on their orbit", flush=True)
        pending -= done
    if pending:
        raise BenchError(f"bias not on its orbit after {NEWTON_STEPS} Newton steps: seeds "
                         f"{', '.join(tag(seed) for seed in ordered(pending))}")
    return states


# Bias, detector and pump

def suffix_of(seed, kind, index):
    return f"{tag(seed)}_{kind}{index}"


def stage(suffix, seed, level, kind, texts, state):
    """One instance of the three leaves for an up or a down event, with held vc and vx."""
    resistance, capacitance = DIVIDER_SOURCE
    reference, divider = ("ref_event", "held_low") if kind == "up" else ("held_low", "divider_event")
    return "\n".join([
        f"* {tag(seed)} at {level} V, {kind} event",
        reference_pad(suffix, reference),
        f"rdiv_{suffix} {divider} fdiv_{suffix} {resistance}",
        f"cdiv_{suffix} fdiv_{suffix} 0 {capacitance}",
        f"xenable_{suffix} enable_source vdd 0 en_{suffix} BUFx2_ASAP7_75t_L",
        instance(f"bias_{suffix}", f"bias_{tag(seed)}", ports(texts["bias"]), bias_nets(suffix)),
        bias_outputs(suffix),
        f"vmeter_{suffix} icp_{suffix} ibias_{suffix} 0",
        instance(f"pfd_{suffix}", f"pfd_{tag(seed)}", ports(texts["pfd"]), pfd_nets(suffix)),
        instance(f"pump_{suffix}", f"pump_{tag(seed)}", ports(texts["pump"]), pump_nets(suffix)),
        f"vc_{suffix} vc_{suffix} 0 {level}",
        f"vx_{suffix} vx_{suffix} 0 {level}",
        slow_start(f"xbias_{suffix}", state)])


def held_nodes(suffix):
    """Nodes of an instance that a source or the bias orbit holds, so they take no nodeset."""
    return {f"vc_{suffix}", f"vx_{suffix}", f"ilim_{suffix}", f"iring_{suffix}",
            *(f"xbias_{suffix}.{node}" for node in SLOW_NODES)}


def start_guesses(state, pairs):
    """Nodesets for instances from the state of others, device nodes included.

    pairs lists (source suffix, target suffix); a node belongs to an
    instance when its suffix ends the name or comes before a dot."""
    lines = []
    for source, target in pairs:
        values = []
        for node, value in state.items():
            head, found, rest = node.partition(f"_{source}")
            if not found or (rest and not rest.startswith(".")):
                continue
            renamed = f"{head}_{target}{rest}"
            if renamed not in held_nodes(target):
                values.append((renamed, value))
        if not values:
            raise BenchError(f"no node of {source} in the state")
        for first in range(0, len(values), NODESET_WIDTH):
            lines.append(".nodeset " + " ".join(f"v({node})={value:.9g}"
                                                for node, value in values[first:first + NODESET_WIDTH]))
    return "\n".join(lines)


def leaf_cells(texts, seeds):
    return [variant(texts[cell], cell, seed) for seed in ordered(seeds) for cell in CELLS]


def event_run(env, texts, name, seed, levels, states, runs, guesses=None):
    """Up and down events of one seed at every level, or without guesses the nominal's enable run.

    The enable run has one instance a level and starts with the detector
    off, so its operating point is unique, and then turns it on.  The event
    runs start with it on, from nodesets taken from a state given as
    (node voltages, instance kind they came from, or None for the same)."""
    if guesses is None:
        points = [("up", index) for index in range(len(levels))]
        body = ["vref_event ref_event 0 0", "vdivider_event divider_event 0 0",
                f"venable enable_source 0 pwl(0 0 {EDGE:.4e} {{vdd}})"]

        # Go straight to gmin stepping, because a first Newton attempt from
        # zero failed on the pump at every corner
        stop, options = ENABLE_STOP, OPTIONS + " noopiter"
    else:
        points = [(kind, index) for index in range(len(levels)) for kind in KINDS]
        body = [f"v{net} {net} 0 pwl(0 0 {EDGE:.4e} {{vdd}})" for net in ("ref_event", "divider_event")]
        body.append("venable enable_source 0 {vdd}")
        stop, options = STOP, EVENT_OPTIONS
        state, source = guesses
        body.append(start_guesses(state, [(suffix_of(None, source or kind, index), suffix_of(seed, kind, index))
                                          for kind, index in points]))
    body.append("vheld held_low 0 0")
    vectors = []
    for kind, index in points:
        suffix = suffix_of(seed, kind, index)
        body.append(stage(suffix, seed, levels[index], kind, texts, states[seed]))
        vectors += [f"i(vc_{suffix})", f"i(vx_{suffix})", f"i(vmeter_{suffix})", f"v(up_{suffix})",
                    f"v(dn_{suffix})"]
    text = deck(f"* pump events: {name}", env, leaf_cells(texts, {seed}), "\n".join(body), options, stop,
                vectors, name, raw=seed is None)
    return simulate(env, name, text, stop, vectors, runs)


def check_lines(data, suffix, kind, vdd):
    """Both detector outputs low at the start, and only the event's own line high over the window."""
    time = data["time"]
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if not np.any(inside):
        raise signals.MeasureError(f"{suffix}: no time point in the window")
    for line in ("up", "dn"):
        values = data[f"v({line}_{suffix})"]
        if values[0] > LOW * vdd:
            raise signals.MeasureError(f"{suffix}: {line} starts at {values[0]:.3f} V, so the detector was not clear")
        if line == kind and np.min(values[inside]) < HIGH * vdd:
            raise signals.MeasureError(f"{suffix}: {line} falls to {np.min(values[inside]):.3f} V in the window")
        if line != kind and np.max(values[inside]) > LOW * vdd:
            raise signals.MeasureError(f"{suffix}: {line} rises to {np.max(values[inside]):.3f} V in the window")


def check_events(currents, name):
    """A current of the wrong sign, or below SMALLEST of its nominal, means that its event is missing."""
    for current in PUMP_CURRENTS:
        if currents[current] / NOMINAL[current] < SMALLEST:
            raise signals.MeasureError(f"{name}: {current} is {currents[current] * 1e6:+.3f} uA against a "
                                       f"nominal of {NOMINAL[current] * 1e6:+.0f} uA, so its event is missing")


def event_currents(data, seed, index, vdd):
    """The four pump currents at one level, from its up and down instances."""
    time = data["time"]
    up, down = suffix_of(seed, "up", index), suffix_of(seed, "dn", index)
    check_lines(data, up, "up", vdd)
    check_lines(data, down, "dn", vdd)
    currents = {"main_up": plateau(time, data[f"i(vc_{up})"], WINDOW),
                "aux_up": plateau(time, data[f"i(vx_{up})"], WINDOW),
                "main_dn": plateau(time, data[f"i(vc_{down})"], WINDOW),
                "aux_dn": plateau(time, data[f"i(vx_{down})"], WINDOW)}
    check_events(currents, f"{tag(seed)} at level {index}")
    grid = np.linspace(*WINDOW, 200)
    currents["icp"] = float(np.mean([np.interp(grid, time, data[f"i(vmeter_{suffix})"]).mean()
                                     for suffix in (up, down)]))
    return currents


def measure(env, seeds, levels=LEVELS, runs=None):
    """Pump currents for each seed (None: no mismatch) and vc level, at trim 3.

    Returns {seed: {level: {name: current}}} with main_up, main_dn, aux_up,
    aux_dn, net_up and net_dn in A, signed as delivered to vc or vx, and
    icp, the bias current into the pump."""
    runs = [] if runs is None else runs
    seeds = list(dict.fromkeys(seeds))
    levels = list(dict.fromkeys(float(level) for level in levels))
    if not seeds or not levels:
        raise BenchError("measure needs at least one seed and one level")
    texts = leaves(env["SIGNOFF_NETLIST"])
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    print(f"pump measurement: {len(seeds)} seeds at vc = vx = {', '.join(f'{v:g}' for v in levels)} V", flush=True)
    states = bias_orbits(env, texts, ordered(set(seeds) | {None}), runs)

    # Enable the nominal from its unique operating point, run its events
    # from the enabled state, and start every seed from the nominal's state
    # at time zero.  The state holds the internal nodes of every device, and
    # without them the operating point at -40 C needs gmin stepping.
    event_run(env, texts, "enable_nominal", None, levels, states, runs)
    enabled = read_state(folder / "pump_enable_nominal" / "enable_nominal.raw", last=True)
    data = event_run(env, texts, "events_nominal", None, levels, states, runs, (enabled, "up"))
    state = read_state(folder / "pump_events_nominal" / "events_nominal.raw")
    currents = {None: {level: event_currents(data, None, index, vdd) for index, level in enumerate(levels)}}
    for seed in seeds:
        if seed is None:
            continue
        data = event_run(env, texts, f"events_{tag(seed)}", seed, levels, states, runs, (state, None))
        currents[seed] = {level: event_currents(data, seed, index, vdd) for index, level in enumerate(levels)}

    results = {}
    for seed in seeds:
        results[seed] = {}
        for level in levels:
            values = dict(currents[seed][level])
            values.update(net_currents(values))
            results[seed][level] = values
    return results


# Report

def main():
    env = environment()
    print(f"pump bench: corner {env['SIGNOFF_CORNER']}, vdd {env['SIGNOFF_VDD']} V, trim {TRIM}, "
          f"auxiliary pump on, cal low, seeds none and 1 to {SEEDS[-1]}", flush=True)
    runs = []
    results = measure(env, (None,) + SEEDS, LEVELS, runs)
    nominal = results[None]

    # Drift of the no-mismatch currents
    print("drift, no mismatch, against I_CPM 40 uA, I_CPS 30 uA and 0.25 I_CPM:")
    for level, currents in nominal.items():
        print(f"  vc {level:.2f} V: " + ", ".join(
            f"{name} {currents[name] * 1e6:+.3f} uA ({(currents[name] / NOMINAL[name] - 1) * 100:+.2f}%)"
            for name in PUMP_CURRENTS + NET_CURRENTS) + f", icp {currents['icp'] * 1e6:.3f} uA")

    # Mismatch of each seed against the no-mismatch run
    print("mismatch, each seed against the no-mismatch run (largest change of each current):")
    changes = {seed: {level: relative_pct(results[seed][level], nominal[level]) for level in LEVELS}
               for seed in SEEDS}
    for name in PUMP_CURRENTS + NET_CURRENTS:
        value, seed, level, _ = worst(changes, lambda change: {name: change[name]})
        print(f"  {name}: {value:+.2f}% (seed {seed}, vc {level:.2f} V)")
    icp = [results[seed][level]["icp"] / nominal[level]["icp"] - 1 for seed in SEEDS for level in LEVELS]
    print(f"  icp: {min(icp) * 100:+.2f}% to {max(icp) * 100:+.2f}%")

    # Worst seed
    net = worst(results, net_error_pct)
    each = worst(results, each_error_pct)
    for label, (value, seed, level, name) in (("net", net), ("each", each)):
        currents = results[seed][level]
        print(f"worst {label}: {value:.2f}% in {name}, seed {tag(seed)}, vc {level:.2f} V; there "
              + ", ".join(f"{key} {currents[key] * 1e6:+.3f} uA" for key in PUMP_CURRENTS + NET_CURRENTS))

    total = sum(cpu for _, cpu in runs)
    print("CPU minutes: " + ", ".join(f"{name} {cpu / 60:.2f}" for name, cpu in runs) + f"; total {total / 60:.2f}")
    print(f"net_error_pct = {net[0]:.3f}")
    print(f"each_error_pct = {each[0]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, signals.MeasureError, mismatch.MismatchError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
