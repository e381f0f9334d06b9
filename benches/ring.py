#!/usr/bin/env python3
# Ring oscillator tuning bench

import os
import re
import shutil
import sys
import time as clock
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import mismatch, signals, spice  # noqa: E402

BANDS = range(8)
LEVELS = [0.2, 0.35, 0.5, "vdd"]
V_LOW, V_MID, V_HIGH = 0.2, 0.35, 0.5
STARTUP = 1.0e-9
SETTLE = 0.3e-9
WINDOW_SETTLE = 0.5e-9
PERIODS = 2.3
POINTS = 50

# Each window holds PERIODS at a floor below the band's own frequency, and
# the time step gives 50 points a cycle at a frequency above it. A short
# probe of the lowest band at 0.2 V runs first, with a floor
# below every corner, temperature and supply (FLOOR_HZ, STEP_HZ, from the
# ring and drift bench runs), and every band then takes its floors and step
# from that reading, scaled by the band spacing and the shape of the floor
# over vctrl. A band far off that spacing gets too few edges in a window and
# fails the bench.
FLOOR_HZ = 0.75e9
FLOOR_SLOPE = 0.8
STEP_HZ = 3.4e9
BAND_STEP = 1.18
FLOOR_SHARE = 0.85
STEP_MARGIN = 1.15
PROBE_SLOPE = 1.3
PROBE_TOP = 1.75
OPTIONS = "method=gear chgtol=1e-16 rshunt=1e10"
# A deck that stops with a time step too small runs once more with half the
# largest step. At ss, -40 C and 0.665 V the drift bench's deck stopped so on
# node ref 0.6 ns into the run with a 10.7 ps step, with gear and with trap
# alike, and ran with 5.35 ps.
RETRY_REFINE = 0.5

# The bias leaf's reference holds 9 pF on its gate node g and takes about a
# microsecond to settle from its operating point. Newton steps over one
# reference period put its two slow nodes on their periodic orbit instead,
# and every ring deck starts there.
BIAS_SLOW_NODES = ("g", "a")
BIAS_PERIOD = 4e-9
BIAS_PERTURBATION = 2e-3
BIAS_LARGEST_MOVE = 10e-3
BIAS_TOLERANCE = 20e-6
BIAS_STEPS = 12
BIAS_OUTPUT_LEVEL = 0.35
BIAS_OPTIONS = "method=gear chgtol=1e-16 abstol=1e-10 rshunt=1e10"
REFERENCE_SOURCE = "vreference ref_source 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)"

# Mismatch seeds. This is a short fixed-seed run, not a yield estimate.
# Every transistor of the four leaves in the deck takes its own threshold
# draw, and each seed runs band 0 at 0.2 V, band 7 at 0.5 V and the pair
# of bands whose overlap is least without mismatch. Without draws these
# windows read within 0.4% of the full sweep at ss. A seed costs about 0.35
# CPU minutes with its bias orbit, so four seeds fit the CPU that CI has
# for them. Four seeds put a draw beyond one sigma on a given side with a
# chance of 1 - 0.84^4 = 50%, so they catch a row left with less than
# about one sigma of margin. No seed count that CI can afford shows three
# sigmas, so the bench prints the seeds' spread to be read against each
# row's margin. The windows take the no-mismatch guide scaled by
# SEED_GUIDE_SHARE, so that a seed down to 0.59 of the nominal frequency
# still gets two periods in a window, and a seed slower than that runs once
# more with windows for SEED_RETRY_SHARE. The seeds run at the specification's
# wire load only, because the doubled-load run reports how the no-mismatch
# ring moves with its wire load.
SEEDS = (1, 2, 3, 4)
SEED_CWIRE = 1.5e-16
SEED_GUIDE_SHARE = 0.8
SEED_RETRY_SHARE = 0.3
SEED_WORKERS = 2
WORSE = {"f_low_ghz": "max", "f_high_ghz": "min", "overlap_pct": "min"}


class BenchError(RuntimeError):
    pass


class FewEdges(BenchError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def header_at(text, temp=None, vdd=None):
    """The corner's header with its temperature and supply replaced where given."""
    lines = text.splitlines()
    found = {"temp": False, "vdd": False}
    for index, line in enumerate(lines):
        if re.match(r"(?i)^\s*\.temp\s", line):
            found["temp"] = True
            if temp is not None:
                lines[index] = f".temp {temp:g}"
        elif re.match(r"(?i)^\s*\.param\s+vdd\s*=", line):
            found["vdd"] = True
            if vdd is not None:
                lines[index] = f".param vdd={vdd:g}"
    missing = [key for key, seen in found.items() if not seen]
    if missing:
        raise BenchError(f"the corner header sets no {' or '.join(missing)}")
    return "\n".join(lines) + "\n"


def netlist_text(path):
    return "\n".join(file.read_text() for file in mismatch.subckt_netlist_files(path))


def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlists")
    return match.group(1).split()


def instance(text, cell, name, nets):
    """An instance line that connects a leaf by its port names."""
    ports = subckt_ports(text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell} port {', '.join(missing)} has no connection in the deck")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


class Setup:
    """Header, netlist and run folder of one temperature and supply."""

    def __init__(self, env, folder, temp=None, vdd=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header_at.spice"
        self.header.write_text(header_at(Path(env["SIGNOFF_HEADER"]).read_text(), temp, vdd))
        self.netlist = env["SIGNOFF_NETLIST"]
        self.text = netlist_text(self.netlist)
        self.vdd = float(vdd if vdd is not None else env["SIGNOFF_VDD"])
        self.runs = []

    def top(self, title, options):
        return f"""{title}
.include {self.header}
.include {self.netlist}
.options {options}

vsupply vdd 0 {{vdd}}
"""

    def simulate(self, name, deck, stop, nodes):
        folder = self.folder / name
        try:
            _, cpu = spice.run(deck, folder, name)
        except spice.SimulationError as error:
            self.runs.append((name, error.cpu))
            raise
        self.runs.append((name, cpu))
        print(f"  {self.folder.name}/{name}: {cpu / 60:.2f} CPU minutes", flush=True)
        data = spice.read_wrdata(folder / f"{name}.txt", nodes)
        spice.check_end(data["time"], stop, folder / f"{name}.sp")
        return data


# Bias leaf

def bias_nets(suffix=""):
    nets = {port: f"{port}{suffix}" for port in ("ref", "icp", "ilim", "iring", "vmid", "vlo", "vhi")}
    nets.update(en="vdd", vdd="vdd", vss="0")
    return nets


def reference_pad(node):
    return f"rreference_{node} ref_source {node} 50\ncreference_{node} {node} 0 10f"


def bias_orbit_deck(setup, name, starts, stop):
    lines = [setup.top(f"* bias leaf orbit: {name}", BIAS_OPTIONS), REFERENCE_SOURCE]
    probes = []
    for label, state in starts.items():
        suffix = f"_{label}"
        lines += [f"\n* {label}", reference_pad(f"ref{suffix}"),
                  instance(setup.text, "bias", f"xbias{suffix}", bias_nets(suffix))]
        lines += [f"v{port}{suffix} {port}{suffix} 0 {BIAS_OUTPUT_LEVEL}" for port in ("icp", "ilim", "iring")]
        if state is not None:
            lines.append(".ic " + " ".join(f"v(xbias{suffix}.{node})={value:.7f}"
                                           for node, value in zip(BIAS_SLOW_NODES, state)))
        probes += [f"v(xbias{suffix}.{node})" for node in BIAS_SLOW_NODES]
        probes += [f"i(v{port}{suffix})" for port in ("iring", "ilim")]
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
    residual, jacobian = np.asarray(residual, dtype=float), np.asarray(jacobian, dtype=float)
    if not (np.all(np.isfinite(residual)) and np.all(np.isfinite(jacobian))) or abs(np.linalg.det(jacobian)) < 1e-12:
        raise BenchError(f"bias orbit: bad residual {residual} or Jacobian {jacobian}")
    return limited(-np.linalg.solve(jacobian, residual))


def settle_bias(setup):
    """The .ic line that puts an instance xbias on its orbit, and its iring and ilim currents."""
    deck, probes = bias_orbit_deck(setup, "bias_operating", {"nominal": None}, 2e-12)
    data = setup.simulate("bias_operating", deck, 2e-12, probes)
    state = np.array([data[f"v(xbias_nominal.{node})"][0] for node in BIAS_SLOW_NODES])

    # Step the slow nodes with a difference Jacobian over one period
    for step in range(1, BIAS_STEPS + 1):
        starts = {"nominal": state}
        for index, node in enumerate(BIAS_SLOW_NODES):
            starts[node] = state + BIAS_PERTURBATION * np.eye(len(BIAS_SLOW_NODES))[index]
        name = f"bias_orbit{step}"
        deck, probes = bias_orbit_deck(setup, name, starts, BIAS_PERIOD)
        data = setup.simulate(name, deck, BIAS_PERIOD, probes)
        residual = {label: np.array([data[f"v(xbias_{label}.{node})"][-1] for node in BIAS_SLOW_NODES]) - start
                    for label, start in starts.items()}
        jacobian = np.column_stack([(residual[node] - residual["nominal"]) / BIAS_PERTURBATION
                                    for node in BIAS_SLOW_NODES])
        move = newton_move(residual["nominal"], jacobian)
        state = state + move
        if np.max(np.abs(move)) < BIAS_TOLERANCE:
            currents = {port: float(np.trapezoid(data[f"i(v{port}_nominal)"], data["time"]) / BIAS_PERIOD)
                        for port in ("iring", "ilim")}
            for port, value in currents.items():
                if not 1e-6 < value < 1e-4:
                    raise BenchError(f"bias leaf gives {value * 1e6:.2f} uA on {port} on its orbit")
            start = ".ic " + " ".join(f"v(xbias.{node})={value:.7f}" for node, value in zip(BIAS_SLOW_NODES, state))
            return start, currents
    raise BenchError(f"the bias leaf is not on its orbit after {BIAS_STEPS} Newton steps")


# Ring with its neighbours

def level_value(level, vdd):
    return vdd if level == "vdd" else level


def level_starts(hold, levels=LEVELS, startup=STARTUP):
    """Start and length of each level; hold is one length for all or one for each."""
    holds = list(hold) if np.ndim(hold) else [hold] * len(levels)
    if len(holds) != len(levels):
        raise BenchError(f"{len(holds)} hold times for {len(levels)} levels")
    starts = list(startup + np.concatenate([[0.0], np.cumsum(holds[:-1])]))
    return list(zip(starts, holds))


def pwl(values, spans):
    """PWL points of a source held at each value in turn, with 20 ps steps."""
    text = lambda value: "{vdd}" if value == "vdd" else (f"{{{value}*vdd}}" if isinstance(value, str) else f"{value:g}")
    points = [f"0 {text(values[0])}"]
    for previous, value, (begin, _) in zip(values, values[1:], spans[1:]):
        if value != previous:
            points.append(f"{begin:.6g} {text(previous)}")
            points.append(f"{begin + 20e-12:.6g} {text(value)}")
    return points


# One-band staircases, as the model bench runs them

def staircase(hold, levels=LEVELS, startup=STARTUP):
    """PWL points of a control held at each level after startup, and the stop time."""
    spans = level_starts(hold, levels, startup)
    begin, length = spans[-1]
    return pwl(list(levels), spans), float(f"{begin + length:.6g}")


def band_sources(band):
    bits = [(band >> bit) & 1 for bit in range(3)]
    return "\n".join(f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits))


def serpentine(bands, levels):
    """Windows (band, level) that climb the levels in one band and come down in the next.

    Each band then starts at the level where the last one ended, so every
    change is one small step, and the ring starts in the lowest band."""
    windows = []
    for index, band in enumerate(sorted(bands)):
        order = list(levels) if index % 2 == 0 else list(reversed(levels))
        windows += [(band, level) for level in order]
    return windows


def floor_frequency(band, volt, guide=None):
    """A frequency below the band's own, from the guide band where one has run."""
    if guide is None:
        return FLOOR_HZ * BAND_STEP ** band * (1 + FLOOR_SLOPE * min(volt, 0.5))
    guide_band, frequency = guide
    return FLOOR_SHARE * float(np.interp(volt, *zip(*sorted(frequency.items())))) * BAND_STEP ** (band - guide_band)


def step_frequency(band, guide=None):
    """A frequency above the band's fastest, from the guide band where one has run."""
    if guide is None:
        return STEP_HZ * BAND_STEP ** band
    guide_band, frequency = guide
    return STEP_MARGIN * max(frequency.values()) * BAND_STEP ** (band - guide_band)


def window_holds(windows, vdd, guide=None):
    return [WINDOW_SETTLE + PERIODS / floor_frequency(band, level_value(level, vdd), guide) for band, level in windows]


def sweep_deck(setup, windows, holds, bias_start, name, guide=None, options=OPTIONS, refine=1.0):
    """One transient that holds each (band, level) window in turn."""
    spans = level_starts(holds, windows)
    begin, length = spans[-1]
    stop = float(f"{begin + length:.6g}")
    # The largest step gives 50 points a cycle in the slowest band; faster
    # bands take their steps from the integration error, and every window
    # is checked for 50 points a cycle afterwards.
    step = refine / (50 * min(step_frequency(band, guide) for band, _ in windows))
    control = pwl([level for _, level in windows], spans)
    bits = "\n".join(f"vband{bit} band{bit} 0 pwl({' '.join(pwl([str((band >> bit) & 1) for band, _ in windows], spans))})"
                     for bit in range(3))
    ring_nets = dict(vctrl="vctrl", band0="band0", band1="band1", band2="band2", ilim="ilim", iring="iring",
                     outp="outp", outn="outn", vdd="vdd", vss="0")
    buffer_nets = dict(inp="outp", inn="outn", en="vdd", clk_out="clk_out", vdd="vdd", vss="0")
    load_nets = dict(fin="outp", fout="load_out", modin="vdd", modout="load_mod", p="0", vdd="vdd", vss="0")
    text = setup.text
    deck = setup.top(f"* ring with its neighbours: {name}", options) + f"""
* reference pad, 50 ohm source with 20 ps edges
{REFERENCE_SOURCE}
{reference_pad("ref")}

* bias leaf; the pump's reference input is stood in by a resistor at its voltage
{instance(text, "bias", "xbias", bias_nets())}
ricp icp 0 35k

* band code and control, one window after another
{bits}
vcontrol vctrl 0 pwl({' '.join(control)})

* ring into the output buffer and the divider's first cell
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
wrdata {name}.txt v(outp) v(outn) v(vlo) v(vmid) v(vhi)
.endc
.end
"""
    return deck, stop


def windows(hold, levels=LEVELS, startup=STARTUP, settle=SETTLE):
    for index, (begin, length) in enumerate(level_starts(hold, levels, startup)):
        yield begin + (settle if index else 0.0), begin + length


def window_frequencies(time, outp, outn, vdd, spans, labels, points=0):
    """Frequency in each (begin, end) span from the rising edges of outp and of outn.

    Each output needs two edges or more in a span, and the two must agree
    within 1%. The frequency is the periods of both over their spans, so a
    window of two periods and a little more is enough."""
    rising = [signals.edges(time, wave, vdd / 2, "rise") for wave in (outp, outn)]
    frequency, used = [], []
    for label, (low, high) in zip(labels, spans):
        inside = [train[(train > low) & (train < high)] for train in rising]
        if min(len(train) for train in inside) < 2:
            raise FewEdges(f"{label}: {len(inside[0])} and {len(inside[1])} edges on outp and outn in the window")
        each = [(len(train) - 1) / (train[-1] - train[0]) for train in inside]
        if abs(each[1] / each[0] - 1) > 0.01:
            raise BenchError(f"{label}: outn does not follow outp")
        periods = sum(len(train) - 1 for train in inside)
        value = periods / sum(train[-1] - train[0] for train in inside)
        first, last = inside[0][0], inside[0][-1]
        steps = np.count_nonzero((time >= first) & (time <= last)) - 1
        if steps < points * (len(inside[0]) - 1):
            raise BenchError(f"{label}: {steps / (len(inside[0]) - 1):.0f} time points a cycle, fewer than {points}")
        frequency.append(value)
        used.append((first, last))
    return np.array(frequency), used


def level_frequencies(time, outp, outn, vdd, hold, band, levels=LEVELS, startup=STARTUP):
    """Frequency at each level of a one-band staircase, and the first and last edge it used."""
    labels = [f"band {band}, vctrl {level}" for level in levels]
    return window_frequencies(time, outp, outn, vdd, list(windows(hold, levels, startup)), labels)


def sweep(setup, windows_list, bias_start, name, guide=None, floor_guide=None):
    """Frequency of every (band, level) window, as {band: {level: f}}, and the ladder at the end.

    floor_guide, where given, sets the window lengths in place of guide."""
    holds = window_holds(windows_list, setup.vdd, guide if floor_guide is None else floor_guide)
    nodes = ["v(outp)", "v(outn)", "v(vlo)", "v(vmid)", "v(vhi)"]
    deck, stop = sweep_deck(setup, windows_list, holds, bias_start, name, guide)
    try:
        data = setup.simulate(name, deck, stop, nodes)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"  {name}: time step too small, run again with half the largest step", flush=True)
        name = f"{name}_fine"
        deck, stop = sweep_deck(setup, windows_list, holds, bias_start, name, guide, refine=RETRY_REFINE)
        data = setup.simulate(name, deck, stop, nodes)
    spans = list(windows(holds, windows_list, settle=WINDOW_SETTLE))
    labels = [f"band {band}, vctrl {level}" for band, level in windows_list]
    frequency, _ = window_frequencies(data["time"], data["v(outp)"], data["v(outn)"], setup.vdd, spans, labels,
                                      POINTS)
    found = {}
    for (band, level), value in zip(windows_list, frequency):
        found.setdefault(band, {})[level] = float(value)
    last = data["time"] > stop - 1e-9
    ladder = {key: float(np.mean(data[f"v(v{key})"][last])) for key in ("lo", "mid", "hi")}
    return found, ladder


def probe(setup, bias_start, band):
    """Guide from one short window of one band at 0.2 V, held at the global floor.

    The guide rises by PROBE_SLOPE of the reading a volt up to 0.5 V, less
    than any band does, and reaches PROBE_TOP times the reading at 1 V, more
    than any band's limited top."""
    found, _ = sweep(setup, [(band, V_LOW)], bias_start, f"probe{band}")
    frequency = found[band][V_LOW]
    shape = {volt: frequency * (1 + PROBE_SLOPE * (volt - V_LOW)) for volt in (0.0, V_LOW, V_MID, V_HIGH)}
    shape[1.0] = frequency * PROBE_TOP
    return band, shape


def measure_setup(setup, bands=BANDS, levels=LEVELS, guide=None):
    """Bias onto its orbit, then every band in one deck, lowest first.

    Without a guide, a short probe of the lowest band at its highest level
    at 0.2 V gives one. Curves hold f in the order of levels, and guide is (band,
    {volts: f}) of the band that guided."""
    bias_start, currents = settle_bias(setup)
    print(f"  {setup.folder.name}: bias iring {currents['iring'] * 1e6:.3f} uA, "
          f"ilim {currents['ilim'] * 1e6:.3f} uA", flush=True)
    bands = sorted(bands)
    if guide is None:
        guide = probe(setup, bias_start, bands[0])
    found, ladder = sweep(setup, serpentine(bands, levels), bias_start, f"bands{bands[0]}to{bands[-1]}", guide)
    curves = {band: np.array([found[band][level] for level in levels]) for band in bands}
    guide = (bands[0], {level_value(level, setup.vdd): found[bands[0]][level] for level in levels})
    return curves, ladder, currents, guide


# Band table

def band_rows(curves, vdd, levels=LEVELS):
    """f at 0.2 V, V_mid, 0.5 V and the limited top, K_VCO/f at V_mid, and the limiter ratio, per band."""
    volts = np.array([level_value(level, vdd) for level in levels])
    rows = {}
    for band, frequency in curves.items():
        frequency = np.asarray(frequency, dtype=float)
        if len(frequency) != len(volts) or not np.all(np.diff(frequency) > 0):
            raise BenchError(f"band {band}: frequency does not rise with vctrl: {frequency}")
        f_low, f_mid, f_high = (float(np.interp(v, volts, frequency)) for v in (V_LOW, V_MID, V_HIGH))
        # A parabola through 0.2, 0.35 and 0.5 V has the slope of its end points at 0.35 V
        kvco = (f_high - f_low) / (V_HIGH - V_LOW) / f_mid
        low, mid, high = np.log([f_low, f_mid, f_high])
        span = V_HIGH - V_LOW
        slopes = ((-3 * low + 4 * mid - high) / span, (high - low) / span, (low - 4 * mid + 3 * high) / span)
        rows[band] = dict(f_low=f_low, f_mid=f_mid, f_high=f_high, f_top=float(frequency[-1]),
                          kvco=kvco, limit=float(frequency[-1]) / f_high,
                          kvco_ends=(slopes[0] / slopes[1], slopes[2] / slopes[1]))
    return rows


def band_table_text(rows, corner, vdd, run):
    """The band table that the logic bench reads: f at 0.2, 0.35 and 0.5 V and at vdd, in GHz."""
    lines = [f"# Ring tuning at the {corner} corner, schematic. Generated by benches/ring.py",
             f"# from {run}; copy the run's band_table_{corner}.txt here to renew it.",
             "# Frequencies in GHz at vctrl 0.2, 0.35 and 0.5 V and at vdd.",
             f"corner {corner}", f"vdd {vdd:g}"]
    for band, row in rows.items():
        lines.append(f"band {band} {row['f_low'] / 1e9:.4f} {row['f_mid'] / 1e9:.4f} "
                     f"{row['f_high'] / 1e9:.4f} {row['f_top'] / 1e9:.4f}")
    return "\n".join(lines) + "\n"


def kvco_spread(rows):
    values = [row["kvco"] for row in rows.values()]
    return (max(values) / min(values) - 1.0) * 100.0


def plot(curves, vdd, env, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = env["SIGNOFF_CORNER"]
    volts = [level_value(level, vdd) for level in LEVELS]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for band, frequency in curves.items():
        axes.plot(volts, np.asarray(frequency) / 1e9, marker="o", markersize=3, label=f"band {band}")
    for limit in (2.0, 4.0):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    for voltage in (V_LOW, V_HIGH):
        axes.axvline(voltage, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning with its bias leaf and loads, {corner} corner, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    path = folder / f"tuning_{corner}.png"
    figure.savefig(path, dpi=100)
    plt.close(figure)

    # Copy the plain typical run only, because signoff also runs the corner
    # with changed parameters in folders named after both.
    if corner == "tt" and folder.name == corner:
        target = Path("doc/plots/tuning_tt.png")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return path


# Mismatch seeds

def seed_netlist(netlist, seed, path):
    """One file with every leaf that the netlist includes, each transistor carrying its draw for the seed."""
    top = Path(netlist)
    for line in top.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("*") and not mismatch.INCLUDE.match(line):
            raise BenchError(f"{top} holds more than includes: {line.strip()}")
    texts = []
    for file in mismatch.subckt_netlist_files(netlist):
        lines = [line for line in file.read_text().splitlines() if not mismatch.INCLUDE.match(line)]
        texts.append(mismatch.apply("\n".join(lines), seed))
    path = Path(path)
    path.write_text("\n".join(texts) + "\n")
    return path


def least_pair(overlaps):
    """Lower band of the adjacent pair with the least overlap."""
    if not overlaps:
        raise BenchError("no band overlap to choose a pair from")
    return min(overlaps, key=lambda item: item[1])[0]


def seed_windows(pair, bands=BANDS):
    """Band 0 at 0.2 V, then the pair's upper band at 0.2 V, its lower band at 0.5 V and the top band at 0.5 V."""
    low, high = min(bands), max(bands)
    if not low <= pair < high:
        raise BenchError(f"no band pair starts at band {pair}")
    return list(dict.fromkeys([(low, V_LOW), (pair + 1, V_LOW), (pair, V_HIGH), (high, V_HIGH)]))


def seed_guide(guide, share=SEED_GUIDE_SHARE):
    band, frequency = guide
    return band, {volt: value * share for volt, value in frequency.items()}


def seed_figures(found, pair, bands=BANDS):
    """The three band figures of one seed from its windows, as {band: {level: f}}."""
    low, high = min(bands), max(bands)
    try:
        values = (found[low][V_LOW], found[high][V_HIGH], found[pair][V_HIGH], found[pair + 1][V_LOW])
    except KeyError as error:
        raise BenchError(f"no window for band and level {error}") from None
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"a window gives no frequency: {values}")
    f_low, f_high, top, bottom = values
    return {"f_low_ghz": f_low / 1e9, "f_high_ghz": f_high / 1e9, "overlap_pct": (top / bottom - 1) * 100}


def measure_seed(env, seed, pair, guide):
    """The band figures of one seed, its bias currents and its runs; an error names the seed."""
    setup = Setup(env, Path(env["SIGNOFF_DIR"]) / f"seed{seed}")
    try:
        setup.netlist = str(seed_netlist(env["SIGNOFF_NETLIST"], seed, setup.folder / f"cells_s{seed}.spice"))
        bias_start, currents = settle_bias(setup)
        windows_list = seed_windows(pair)
        try:
            found, _ = sweep(setup, windows_list, bias_start, "windows", seed_guide(guide))
        except FewEdges as error:
            print(f"  seed{seed}: {error}, so its windows run again for {SEED_RETRY_SHARE:g} of the nominal guide",
                  flush=True)
            found, _ = sweep(setup, windows_list, bias_start, "windows_long", seed_guide(guide),
                             seed_guide(guide, SEED_RETRY_SHARE))
        return seed_figures(found, pair), currents, setup.runs
    except spice.SimulationError as error:
        raise spice.SimulationError(f"seed {seed}: {error}", error.cpu) from None
    except (BenchError, signals.MeasureError, mismatch.MismatchError) as error:
        raise BenchError(f"seed {seed}: {error}") from None


def measure_seeds(env, seeds, pair, guide, workers=SEED_WORKERS):
    """Every seed, two at a time; the first that fails stops the bench."""
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {seed: pool.submit(measure_seed, env, seed, pair, guide) for seed in seeds}
        wait(futures.values(), return_when=FIRST_EXCEPTION)
        return {seed: future.result() for seed, future in futures.items()}
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def spread_text(nominal, seeds, figure):
    """Range and standard deviation of a figure's move from its no-mismatch value, over the seeds."""
    moves = np.array([values[figure] - nominal[figure] for values in seeds.values()])
    if figure.endswith("_ghz"):
        moves = moves / nominal[figure] * 100
        unit = "%"
    else:
        unit = " points"
    deviation = f", standard deviation {np.std(moves, ddof=1):.2f}{unit}" if len(moves) > 1 else ""
    return f"{figure}: seeds move it by {moves.min():+.2f} to {moves.max():+.2f}{unit}{deviation}"


def wire_load():
    value = os.environ.get("SIGNOFF_CWIRE")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_CWIRE is not a number: {value!r}") from None


def main():
    env = environment()
    start = clock.process_time()
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    folder = Path(env["SIGNOFF_DIR"])
    setup = Setup(env, folder)
    vdd = setup.vdd
    print(f"ring bench: corner {env['SIGNOFF_CORNER']}, {temp} C, vdd {vdd} V, {len(BANDS)} bands at vctrl "
          f"{', '.join(f'{level_value(level, vdd):.3f}' for level in LEVELS)} V, "
          "bias leaf, output buffer and divider cell", flush=True)

    # Simulate every band
    curves, ladder, currents, guide = measure_setup(setup)
    print(f"ladder: V_lo {ladder['lo']:.4f} V, V_mid {ladder['mid']:.4f} V, V_hi {ladder['hi']:.4f} V")

    # Report band by band
    rows = band_rows(curves, vdd)
    for band, row in rows.items():
        print(f"band {band}: f_low_ghz {row['f_low'] / 1e9:.4f} f_mid_ghz {row['f_mid'] / 1e9:.4f} "
              f"f_high_ghz {row['f_high'] / 1e9:.4f} f_top_ghz {row['f_top'] / 1e9:.4f} "
              f"kvco_per_v {row['kvco']:.3f} kvco_ends {row['kvco_ends'][0]:.3f} {row['kvco_ends'][1]:.3f} "
              f"limit {row['limit']:.3f}")
    table = [(row["f_low"], row["f_high"]) for row in rows.values()]
    overlaps = signals.band_overlap(table)
    for code, value in overlaps:
        print(f"bands {code} and {code + 1}: overlap {value:.1f} %, "
              f"step {rows[code + 1]['f_mid'] / rows[code]['f_mid']:.3f}")
    print(f"K_VCO/f at 0.35 V spread over bands: {kvco_spread(rows):.1f} %")
    print(f"plot: {plot(curves, vdd, env, folder)}")
    run = f"the ring bench at {env['SIGNOFF_CORNER']}, {temp} C, {vdd:g} V"
    table_path = folder / f"band_table_{env['SIGNOFF_CORNER']}.txt"
    table_path.write_text(band_table_text(rows, env["SIGNOFF_CORNER"], vdd, run))
    print(f"band table: {table_path}")
    nominal = {"f_low_ghz": table[0][0] / 1e9, "f_high_ghz": table[-1][1] / 1e9,
               "overlap_pct": min(value for _, value in overlaps)}
    worst = {figure: (value, None) for figure, value in nominal.items()}
    runs = list(setup.runs)

    # Run the mismatch seeds
    cwire = wire_load()
    if np.isclose(cwire, SEED_CWIRE, rtol=1e-6, atol=0):
        pair = least_pair(overlaps)
        print(f"mismatch: seeds {', '.join(map(str, SEEDS))}, band 0 at {V_LOW} V, band {max(BANDS)} at {V_HIGH} V "
              f"and bands {pair} and {pair + 1}; a short fixed-seed run, not a yield estimate", flush=True)
        measured = measure_seeds(env, SEEDS, pair, guide)
        seeds = {seed: figures for seed, (figures, _, _) in measured.items()}
        for seed, (figures, currents, seed_runs) in measured.items():
            runs += [(f"seed{seed}/{name}", cpu) for name, cpu in seed_runs]
            print(f"seed {seed}: f_low_ghz {figures['f_low_ghz']:.4f}, f_high_ghz {figures['f_high_ghz']:.4f}, "
                  f"overlap_pct {figures['overlap_pct']:.2f} (bands {pair} and {pair + 1}); "
                  f"bias iring {currents['iring'] * 1e6:.3f} uA, ilim {currents['ilim'] * 1e6:.3f} uA")
        worst = mismatch.worst_of_seeds(nominal, seeds, WORSE)
        for figure in WORSE:
            print(spread_text(nominal, seeds, figure))
    else:
        print(f"mismatch: no seeds at a wire load of {cwire * 1e15:g} fF, so the figures below are the "
              "no-mismatch ring's")

    # CPU time of every run
    for name, cpu in runs:
        print(f"cpu {name}: {cpu / 60:.3f} minutes")
    simulated = sum(cpu for _, cpu in runs)
    print(f"CPU time: {simulated / 60:.2f} minutes in ngspice, "
          f"{(simulated + clock.process_time() - start) / 60:.2f} in all")

    # Figures that signoff judges
    for figure, (value, seed) in worst.items():
        print(f"{figure}: no mismatch {nominal[figure]:.4f}, worst {value:.4f} from "
              f"{'the no-mismatch run' if seed is None else f'seed {seed}'}")
    print(f"f_low_ghz = {worst['f_low_ghz'][0]:.4f}")
    print(f"f_high_ghz = {worst['f_high_ghz'][0]:.4f}")
    print(f"overlap_pct = {worst['overlap_pct'][0]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, signals.MeasureError, mismatch.MismatchError) as error:
        sys.exit(f"ring bench failed: {error}")
