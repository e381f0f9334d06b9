#!/usr/bin/env python3
# Reference spur bench

import importlib.util
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop as loop_bench  # noqa: E402
from measure import signals, spectrum  # noqa: E402
from model import fit  # noqa: E402


def _model_bench():
    # benches/model.py shares its name with the model package, so it is loaded by path
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _model_bench()

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 13
EDGE = 20e-12
BUFFER = "BUFx2_ASAP7_75t_L"
SOURCE_OHMS = "1k"
LEAF_FILES = {"outbuf": ROOT / "build" / "netlist" / "outbuf.spice",
              "div23_tspc": ROOT / "build" / "netlist" / "div23_tspc.spice"}
RING_INPUTS = ("vctrl", "ilim", "iring")
RING_KICK = ("p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3")

# Band choice at V_mid. Each probe is a run of its own with a window long
# enough for WINDOW_PERIODS at RESOLVE below the target; a slower band is
# only known to lie below that. Halving the codes took three or four runs
# where a staircase of all eight bands cost about twice the CPU time.
# The drift-compensated ring takes about 1 ns from its .ic start and 0.5 ns
# after a step of vctrl to settle, so the windows open no sooner.
RING_STARTUP = 1.0e-9
RING_SETTLE = 0.5e-9
RESOLVE = 1.3
WINDOW_PERIODS = 1.5
SLOPE_STEP = 0.05
PAIR_STEP = 0.02
PAIR_PERIODS = 3
PAIR_SETTLE = 0.5e-9
PAIR_RUNS = 2
RING_OPTIONS = bench.RING_OPTIONS

# Gain calibration's rule (rtl/loop_sequencer.sv): code j lies between the
# boundaries 0.14 x 1.116^(3.5 - j) and 0.14 x 1.116^(2.5 - j) of
# I_CPM R1 K_VCO/f counted at trim 3. A gain up to half a step past an end
# code takes that code. Beyond it the logic sets cal_failed and leaves the
# loop open, and the bench then measures at the nearer end code and says so.
# The bench applies the rule to the nominal I_CPM and to K_VCO/f at the
# locked level, while the logic counts the real pump's step up from V_mid,
# so near an end the two can disagree. The model bench runs the logic.
GAIN_TARGET = 0.14
TRIM_STEP = 1.116
I_CPM = 40e-6

# Charge balance. The detector is held off through its enable at the
# operating point, because an operating point with it running left the sink
# switch node of the main pump 0.22 V low and the pumps took five cycles to
# recover. From the held-off start the first cycle's charge still lay up to
# 12 aC (about 1 ps of lag) from the later cycles' at tt, so the search run
# leaves it out.
ENABLE = 0.5e-9
NET_SHARE = 0.25
SMALLEST_STEP = 5e-12
LARGEST_STEP = 40e-12
# Every spur run starts the filter on its periodic orbit for the main pump's
# charge that the search gives at its lag, with vctrl at the locked level.
# From a start with vc and vctrl level and vx below them by R1 times the
# main pump's mean current, the fundamental of vctrl over the third cycle
# lay within 0.03 dB of the fourth's at tt, and over the second 0.3 dB
# below it, while vc still moved 19 uV a cycle.
FINAL_CYCLES = 3
RIPPLE_CYCLES = 1
FINAL_RUNS = 2
BALANCE_TOLERANCE = 1e-12
HARMONICS = 10
SPUR_OPTIONS = "method=gear chgtol=1e-16 abstol=1e-10 rshunt=1e10"
SPUR_MAX_STEP = 100e-12
BUDGET_MINUTES = 0.8


class BenchError(RuntimeError):
    pass


# Netlists

def leaf_text(env):
    """Text of every leaf the decks use: the corner's netlist, and the ring's loads where it lacks them."""
    text = bench.netlist_text(env)
    extra = []
    for cell, path in LEAF_FILES.items():
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            if not path.is_file():
                raise BenchError(f"{path} is missing: run make netlist first")
            extra.append(path)
            text += "\n" + path.read_text()
    return text, extra


def includes(paths):
    return "\n".join(f".include {path}" for path in paths)


def subckt_body(text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
    if not match:
        raise BenchError(f"no .subckt {cell} in the netlists")
    lines = []
    for line in match.group(0).splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def input_devices(text):
    """Transistors of the ring whose gates are its control and bias inputs: (name, drain, gate, source, bulk, rest)."""
    ports = bench.subckt_ports(text, "ring")
    missing = [port for port in RING_INPUTS if port not in ports]
    if missing:
        raise BenchError(f"the ring has no port {', '.join(missing)}")
    devices = []
    for line in subckt_body(text, "ring"):
        words = line.split()
        if words[0][0] in "Nn" and len(words) > 5 and words[2] in RING_INPUTS:
            devices.append((words[0], *words[1:5], " ".join(words[5:])))
    if not any(device[2] == "vctrl" for device in devices):
        raise BenchError("no ring transistor has its gate on vctrl")
    return devices


def held_nets(text):
    """Nets of the ring's input devices that are not ring ports, which the loads hold at the ring's levels."""
    ports = set(bench.subckt_ports(text, "ring"))
    nets = []
    for _, drain, _, source, bulk, _ in input_devices(text):
        nets += [net for net in (drain, source, bulk) if net not in ports and net not in nets]
    return nets


def ring_load(text, levels):
    """The ring's input devices, copied as the load of vctrl, ilim and iring, other nets held at levels."""
    ports = {"vdd": "vdd", "vss": "0", **{port: port for port in RING_INPUTS}}
    lines = []
    for name, drain, gate, source, bulk, rest in input_devices(text):
        nodes = []
        for net in (drain, gate, source, bulk):
            if net in ports:
                nodes.append(ports[net])
            elif net in levels:
                nodes.append(f"ring_{net}")
            else:
                raise BenchError(f"ring device {name}: net {net} is neither a port nor held")
        lines.append(f"{name}_load {' '.join(nodes)} {rest}")
    lines += [f"vhold_{net} ring_{net} 0 {level:.6f}" for net, level in levels.items()]
    return "\n".join(lines)


def pump_diode(text):
    """The pump's input diode, copied as the load of icp."""
    for line in subckt_body(text, "pump"):
        words = line.split()
        if words[0][0] in "Nn" and words[1] == words[2] == "ibias" and words[3] == "vss":
            return " ".join(["Nload_icp", "icp", "icp", "0", "0" if words[4] == "vss" else words[4]] + words[5:])
    raise BenchError("the pump leaf has no diode on ibias to copy as the load of icp")


def ring_nets():
    return dict(vctrl="vctrl", band0="band0", band1="band1", band2="band2", ilim="ilim", iring="iring",
                outp="outp", outn="outn", vdd="vdd", vss="0")


def kick(text, name="xring"):
    """Start the ring in its fundamental where its stage nets are known."""
    nets = bench.subckt_nets(text, "ring")
    if not all(net in nets for net in RING_KICK):
        return ""
    return "\n".join(f".ic v({name}.{net})={0 if index % 4 in (0, 3) else '{vdd}'}"
                     for index, net in enumerate(RING_KICK))


def reference_delay():
    match = re.search(r"pulse\(0 \{vdd\} (\d+(?:\.\d+)?)n ", bench.REFERENCE_SOURCE)
    if not match:
        raise BenchError(f"cannot read the delay of the reference source: {bench.REFERENCE_SOURCE}")
    return float(match.group(1)) * 1e-9


# Starting points

def solution(env, name):
    """The node voltages with which a finished run started its transient, as .nodeset lines."""
    log = Path(env["SIGNOFF_DIR"]) / name / f"{name}.log"
    if not log.is_file():
        raise BenchError(f"no log of run {name}")
    return loop_bench.initial_solution(log.read_text())


def seeded(deck, nodesets):
    """The deck with .nodeset lines for every node that its .ic lines leave free.

    A run of the same circuit found its operating point in 30 to 50 Newton
    iterations from these, against 400 to 800 with gmin stepping from
    nothing. A .nodeset on a node that also has an .ic sent the operating
    point into 4000 iterations, so those are left out."""
    fixed = set()
    for line in deck.splitlines():
        if line.lower().startswith(".ic"):
            fixed |= {node.lower() for node in re.findall(r"v\(([^)]+)\)\s*=", line)}
    kept = []
    for line in nodesets.splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)=", line)
        if match and match.group(1).lower() not in fixed:
            kept.append(line)
    if "\n.control\n" not in deck:
        raise BenchError("the deck has no .control block to seed before")
    return deck.replace("\n.control\n", "\n" + "\n".join(kept) + "\n\n.control\n", 1)


# Front run: the search levels and the skew of the two drives at the detector

def front_run(env, text, bias_start, runs, divider_drive=True, target=RATIO * REFERENCE_HZ):
    """The search levels at the operating point, and where asked the divider drive's lag behind the
    reference at the detector's inputs from aligned sources, with the detector held off as their load."""
    pfd = ""
    stop = 2e-12
    probes = ["v(vlo)", "v(vmid)", "v(vhi)"]
    if divider_drive:
        probes += ["v(ref)", "v(fdiv)"]
        stop = reference_delay() + 0.6e-9
        pfd = (f"{divider_source([0.0], target)}\n"
               "venable enable_source 0 0\n"
               f"xbuffer_enable enable_source vdd 0 pfd_en {BUFFER}\n"
               + bench.instance(text, "pfd", "xpfd", dict(ref="ref", fdiv="fdiv", en="pfd_en", up="up", upb="upb",
                                                           dn="dn", dnb="dnb", vdd="vdd", vss="0")))
    deck = bench.header(env, "* search levels and detector drives", SPUR_OPTIONS) + f"""
.include {bench.KITCELLS}
{bench.REFERENCE_SOURCE}
{bench.reference_pad("ref")}
{bench.instance(text, "bias", "xbias", bench.bias_nets())}
{pump_diode(text)}
vload_ilim ilim 0 0.35
vload_iring iring 0 0.35
{pfd}
{bias_start}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 10p
wrdata front.txt {' '.join(probes)}
.endc
.end
"""
    data = bench.simulate(env, "front", deck, stop, probes, runs,
                          ", search levels" + (" and detector drives" if divider_drive else ""))
    ladder = {key: float(data[f"v(v{key})"][0]) for key in ("lo", "mid", "hi")}
    vdd = float(env["SIGNOFF_VDD"])
    fit.levels(ladder["lo"], ladder["mid"], ladder["hi"], vdd)
    skew = None
    if divider_drive:
        skew = float(np.mean(pin_skew(data, vdd)))
    return ladder, skew


def divider_source(offsets, target):
    """A divider-like clock through a source and a kit buffer: one pulse a reference period, as long as a
    ring period, each offsets[k] from the reference's source edge of cycle k."""
    high = 1 / target - EDGE
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = reference_delay() + cycle * PERIOD + offset
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{rise + EDGE + high:.6e} {{vdd}}",
                   f"{rise + 2 * EDGE + high:.6e} 0"]
    return (f"vdivider divider_source 0 pwl({' '.join(points)})\n"
            f"rdivider divider_source divider_in {SOURCE_OHMS}\n"
            f"xbuffer_divider divider_in vdd 0 fdiv {BUFFER}")


def pin_skew(data, vdd):
    """Divider edge less reference edge at the detector's inputs, for each reference edge."""
    reference = signals.edges(data["time"], data["v(ref)"], vdd / 2, "rise")
    divider = signals.edges(data["time"], data["v(fdiv)"], vdd / 2, "rise")
    if len(reference) == 0 or len(divider) == 0:
        raise signals.MeasureError("no edge at the detector's inputs")
    nearest = divider[np.argmin(np.abs(divider[None, :] - reference[:, None]), axis=1)]
    skew = nearest - reference
    if np.any(np.abs(skew) > PERIOD / 4):
        raise signals.MeasureError(f"the divider edges lie more than a quarter period from the reference: {skew}")
    return skew


# Ring with its neighbours

def ring_deck(env, text, extra, name, segments, bias_start, probes, step):
    """The ring with the bias leaf, the output buffer and the divider's first cell, through held segments.

    segments are (band, vctrl, hold); band and control switch in 20 ps."""
    control, bits, start = [], {0: [], 1: [], 2: []}, 0.0
    for band, level, hold in segments:
        stop = start + hold
        begin = start + 20e-12 if start else 0.0
        control.append(f"{begin:.6e} {level:.6f} {stop:.6e} {level:.6f}")
        for bit in bits:
            value = "{vdd}" if band >> bit & 1 else "0"
            bits[bit].append(f"{begin:.6e} {value} {stop:.6e} {value}")
        start = stop
    buffer_nets = dict(inp="outp", inn="outn", en="vdd", clk_out="clk_out", vdd="vdd", vss="0")
    load_nets = dict(fin="outp", fout="load_out", modin="vdd", modout="load_mod", p="0", vdd="vdd", vss="0")
    deck = bench.header(env, f"* ring with its neighbours: {name}", RING_OPTIONS) + f"""
{includes(extra)}
{bench.REFERENCE_SOURCE}
{bench.reference_pad("ref")}
{bench.instance(text, "bias", "xbias", bench.bias_nets())}
{pump_diode(text)}

vcontrol vctrl 0 pwl({' '.join(control)})
vband0 band0 0 pwl({' '.join(bits[0])})
vband1 band1 0 pwl({' '.join(bits[1])})
vband2 band2 0 pwl({' '.join(bits[2])})
{bench.instance(text, "ring", "xring", ring_nets())}
{bench.instance(text, "outbuf", "xout", buffer_nets)}
cload clk_out 0 20f
{bench.instance(text, "div23_tspc", "xload", load_nets)}

{bias_start}
{kick(text)}

.control
set wr_singlescale
set wr_vecnames
tran 1p {start:.6e} 0 {step:.3e}
wrdata {name}.txt v(outp) {' '.join(probes)}
.endc
.end
"""
    return deck, start


def windows(segments, startup, settle):
    """Measuring window of each segment: after startup in the first, after settle in the others."""
    found, start = [], 0.0
    for index, (_, _, hold) in enumerate(segments):
        found.append((start + (startup if index == 0 else settle), start + hold))
        start += hold
    return found


def window_frequency(time, value, level, low, high):
    """Frequency from the rising and from the falling edges of value between low and high, averaged.

    Each edge train gives its even number of whole periods where it holds two
    or more, because the divider's first cell loads the ring differently on
    alternate cycles and the periods alternate by about 0.6% at tt. None
    where the window holds no whole period."""
    found = []
    for edge in ("rise", "fall"):
        times = signals.edges(time, value, level, edge)
        times = times[(times >= low) & (times <= high)]
        periods = len(times) - 1
        if periods >= 2:
            periods -= periods % 2
        if periods >= 1:
            found.append(periods / (times[periods] - times[0]))
    if not found:
        return None
    if max(found) > 1.05 * min(found):
        raise signals.MeasureError(f"rising and falling edges from {low * 1e9:.3f} to {high * 1e9:.3f} ns disagree: "
                                   f"{[value / 1e9 for value in found]} GHz")
    return float(np.mean(found))


def probe(env, text, extra, bias_start, band, levels, target, runs, nodesets=""):
    """Frequency of one band at each level, None where the window held no whole period.

    The ring starts kicked in the band, or in band 0 where its stage nets
    are not known, and each window is long enough for WINDOW_PERIODS at
    target / RESOLVE."""
    length = WINDOW_PERIODS * RESOLVE / target
    segments = [(band, level, RING_SETTLE + length) for level in levels]
    if kick(text):
        segments[0] = (band, levels[0], RING_STARTUP + length)
    else:
        segments.insert(0, (0, levels[0], RING_STARTUP))
    name = f"band{band}"
    deck, stop = ring_deck(env, text, extra, name, segments, bias_start, [], 1 / (50 * 1.5 * target))
    data = bench.simulate(env, name, seeded(deck, nodesets), stop, ["v(outp)"], runs, f", {stop * 1e9:.2f} ns")
    vdd = float(env["SIGNOFF_VDD"])
    return [window_frequency(data["time"], data["v(outp)"], vdd / 2, low, high)
            for low, high in windows(segments, RING_STARTUP, RING_SETTLE)[-len(levels):]]


def band_search(measure, target, floor, bands=8):
    """The band whose frequency at V_mid lies nearest the target, found by halving the codes as the logic's
    search does, and every frequency measured on the way.

    measure(band) gives a band's frequency at V_mid, None for a band whose
    window held no whole period, which lies below floor. The search finds
    the lowest band at or above the target, and the band below it is
    measured too where the halving did not reach it."""
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = measure(band)
            value = found[band]
            if value is not None and not (math.isfinite(value) and value > 0):
                raise BenchError(f"band {band}: frequency {value}")
        return found[band]

    low, high = 0, bands
    while low < high:
        middle = (low + high) // 2
        value = frequency(middle)
        if value is not None and value >= target:
            high = middle
        else:
            low = middle + 1
    candidates = [(band, frequency(band)) for band in (low - 1, low) if 0 <= band < bands]
    ordered = sorted((band, value) for band, value in found.items() if value is not None)
    if any(later[1] <= earlier[1] for earlier, later in zip(ordered, ordered[1:])):
        raise BenchError(f"the band frequencies do not rise with the code: {found}")
    known = [(band, value) for band, value in candidates if value is not None]
    if not known:
        raise BenchError(f"no band near the target reached {floor / 1e9:.3f} GHz at V_mid: {found}")
    band, value = min(known, key=lambda item: abs(item[1] - target))
    if len(known) < len(candidates) and value - target > target - floor:
        raise BenchError(f"band {band - 1}, below {floor / 1e9:.3f} GHz, might lie nearer the target than band "
                         f"{band} at {value / 1e9:.3f} GHz")
    return band, found


def locked_level(level_low, frequency_low, level_high, frequency_high, target):
    """Control level at which the ring runs at target, log-linear between two measured levels."""
    if not (level_high > level_low and frequency_high > frequency_low > 0):
        raise BenchError(f"the ring does not speed up from {level_low:.4f} V ({frequency_low / 1e9:.4f} GHz) to "
                         f"{level_high:.4f} V ({frequency_high / 1e9:.4f} GHz)")
    share = math.log(target / frequency_low) / math.log(frequency_high / frequency_low)
    return level_low + share * (level_high - level_low)


def kvco(level_low, frequency_low, level_high, frequency_high):
    """K_VCO in Hz/V from two levels."""
    if not (level_high > level_low and frequency_high > frequency_low > 0):
        raise BenchError(f"the ring does not speed up from {level_low:.4f} V to {level_high:.4f} V")
    return (frequency_high - frequency_low) / (level_high - level_low)


def trim_place(kvco_per_volt, r1):
    """Where I_CPM R1 K_VCO/f at trim 3 falls on the calibration's codes: code j covers j to j + 1."""
    gain = I_CPM * r1 * kvco_per_volt
    if not (math.isfinite(gain) and gain > 0):
        raise BenchError(f"the gain I_CPM R1 K_VCO/f must be positive and finite, not {gain}")
    return 3.5 - math.log(gain / GAIN_TARGET) / math.log(TRIM_STEP)


def clamped_trim(kvco_per_volt, r1):
    """The calibration's code, its place, and whether the place lies beyond the range, where the nearer end code is
    given."""
    place = trim_place(kvco_per_volt, r1)
    if 0 <= place < 8:
        return int(math.floor(place)), place, False
    return (0 if place < 0 else 7), place, True


def gain_trim(kvco_per_volt, r1):
    """The trim code that the gain calibration picks for I_CPM R1 K_VCO/f at trim 3, or None outside its reach."""
    trim, _, clamped = clamped_trim(kvco_per_volt, r1)
    return None if clamped else trim


def ring_pair(env, text, extra, bias_start, band, levels, target, runs, name, nodesets=""):
    """Frequencies at two control levels in one band, and the held nets' levels in each.

    The ring starts kicked in the band at the upper level, or in band 0 where
    its stage nets are not known, then steps down to the lower level and back
    up, each measured after PAIR_SETTLE. A window that opened right after a
    kicked start read 0.4% low at tt, because the ring was still creeping up
    from its start."""
    length = PAIR_PERIODS / target
    segments = [(band if kick(text) else 0, levels[1], RING_STARTUP), (band, levels[0], PAIR_SETTLE + length),
                (band, levels[1], PAIR_SETTLE + length)]
    nets = held_nets(text)
    probes = [f"v(xring.{net})" for net in nets]
    deck, stop = ring_deck(env, text, extra, name, segments, bias_start, probes, 1 / (50 * 1.5 * target))
    data = bench.simulate(env, name, seeded(deck, nodesets), stop, ["v(outp)"] + probes, runs,
                          f", {stop * 1e9:.2f} ns")
    vdd = float(env["SIGNOFF_VDD"])
    frequencies, held = [], []
    for low, high in windows(segments, RING_STARTUP, PAIR_SETTLE)[1:]:
        value = window_frequency(data["time"], data["v(outp)"], vdd / 2, low, high)
        if value is None:
            raise BenchError(f"band {band}: no whole period from {low * 1e9:.2f} to {high * 1e9:.2f} ns")
        frequencies.append(value)
        inside = (data["time"] >= low) & (data["time"] <= high)
        held.append({net: float(np.mean(data[f"v(xring.{net})"][inside])) for net in nets})
    return frequencies, held


def ring_band(env, text, extra, bias_start, ladder, target, runs):
    """The band the search picks, the frequencies met on the way, a first K_VCO/f, and the first probe's
    starting point for later ring runs.

    The probes also hold V_mid + SLOPE_STEP until one runs at V_mid, for a
    first K_VCO/f that places the levels around the target's level. At ss
    band 4, the first probe, ran below the search's floor at V_mid, so the
    slope is taken from the first band that reaches it."""
    first = {}

    def measure(band):
        levels = [ladder["mid"]] + ([ladder["mid"] + SLOPE_STEP] if "slope" not in first else [])
        values = probe(env, text, extra, bias_start, band, levels, target, runs, first.get("nodesets", ""))
        if "nodesets" not in first:
            first["nodesets"] = solution(env, f"band{band}")
        if "slope" not in first and values[0] is not None:
            if values[1] is None or values[1] <= values[0]:
                raise BenchError(f"band {band} does not speed up from V_mid to {SLOPE_STEP * 1e3:.0f} mV above "
                                 f"it: {values}")
            first["slope"] = math.log(values[1] / values[0]) / SLOPE_STEP
        return values[0]

    band, found = band_search(measure, target, target / RESOLVE)
    if "slope" not in first:
        raise BenchError(f"no band runs above {target / RESOLVE / 1e9:.2f} GHz at V_mid: {found}")
    print("  at V_mid " + ", ".join(f"band {code} " + ("below range" if value is None else f"{value / 1e9:.3f} GHz")
                                    for code, value in sorted(found.items()))
          + f"; K_VCO/f of the first probe to run at V_mid {first['slope']:.3f} per volt", flush=True)
    estimate = ladder["mid"] + math.log(target / found[band]) / first["slope"]
    return {"band": band, "found": found, "slope": first["slope"], "estimate": estimate,
            "nodesets": first["nodesets"]}


def ring_gain(env, text, extra, bias_start, ladder, target, runs):
    """Band, locked level, K_VCO and the held nets' levels at the locked level."""
    search = ring_band(env, text, extra, bias_start, ladder, target, runs)
    band, centre = search["band"], search["estimate"]
    for attempt in range(1, PAIR_RUNS + 1):
        levels = (centre - PAIR_STEP, centre + PAIR_STEP)
        pair, held = ring_pair(env, text, extra, bias_start, band, levels, target, runs, f"pair{attempt}",
                               search["nodesets"])
        level = locked_level(levels[0], pair[0], levels[1], pair[1], target)
        print(f"  band {band}: {pair[0] / 1e9:.4f} GHz at {levels[0]:.4f} V, {pair[1] / 1e9:.4f} GHz at "
              f"{levels[1]:.4f} V, target at {level:.4f} V", flush=True)
        if levels[0] <= level <= levels[1]:
            break
        centre = level
    else:
        raise BenchError(f"the locked level {level:.4f} V lies outside the pair after {PAIR_RUNS} runs")
    if not ladder["lo"] <= level <= ladder["hi"]:
        raise BenchError(f"band {band} holds the target at {level:.4f} V, outside V_lo to V_hi, so the search "
                         f"would not pick it")
    share = (level - levels[0]) / (levels[1] - levels[0])
    held_levels = {net: held[0][net] + share * (held[1][net] - held[0][net]) for net in held[0]}
    return {"band": band, "level": level, "levels": levels, "frequencies": pair,
            "kvco": kvco(levels[0], pair[0], levels[1], pair[1]), "held": held_levels}


# Detector, pumps and filter

def spur_deck(env, text, name, gain, trim, offsets, stop, bias_start, start):
    """The detector, pumps, filter and bias leaf, vctrl started at the locked level and vc and vx start[0] and
    start[1] from it."""
    codes = {f"trim{bit}": trim >> bit & 1 for bit in range(3)}
    codes.update(sel0=1, sel1=0)
    logic = {"aux_en": "{vdd}", "cal": "0", "force_en": "0",
             "pfd_en": f"pwl(0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {{vdd}})"}
    nets_pfd = dict(ref="ref", fdiv="fdiv", en="pfd_en", up="up", upb="upb", dn="dn", dnb="dnb", vdd="vdd", vss="0")
    nets_pump = dict(up="up", upb="upb", dn="dn", dnb="dnb", aux_en="aux_en", cal="cal", trim0="trim0",
                     trim1="trim1", trim2="trim2", ibias="icp", vc="pump_vc", vx="pump_vx", vdd="vdd", vss="0")
    nets_lpf = dict(vc="vc", vx="vx", vctrl="vctrl", force_en="force_en", sel0="sel0", sel1="sel1", vhi="vhi",
                    vmid="vmid", vlo="vlo", vtest="vtest", ibias="icp", vdd="vdd", vss="0")
    level = gain["level"]
    target = RATIO * REFERENCE_HZ
    return bench.header(env, f"* detector, pumps and filter in integer mode: {name}", SPUR_OPTIONS) + f"""
.include {bench.KITCELLS}

* reference pad, and a divider-like clock through a source and a kit buffer
{bench.REFERENCE_SOURCE}
{bench.reference_pad("ref")}
{divider_source(offsets, target)}

* logic outputs through kit buffers, static codes
{chr(10).join(f"v{net}_source {net}_source 0 {value}{chr(10)}xbuffer_{net} {net}_source vdd 0 {net} {BUFFER}"
              for net, value in logic.items())}
{chr(10).join(f"vcode_{net} {net} 0 {'{vdd}' if bit else 0}" for net, bit in codes.items())}
vtest_source test_source 0 {level:.6f}
rtest test_source vtest {SOURCE_OHMS}

{bench.instance(text, "bias", "xbias", bench.bias_nets())}
{bench.instance(text, "pfd", "xpfd", nets_pfd)}
{bench.instance(text, "pump", "xpump", nets_pump)}
vmeter_main pump_vc vc 0
vmeter_aux pump_vx vx 0
{bench.instance(text, "lpf", "xlpf", nets_lpf)}

* the ring's input devices on vctrl, ilim and iring
{ring_load(text, gain["held"])}

{bias_start}
.ic v(vc)={level + start[0]:.7f} v(pump_vc)={level + start[0]:.7f} v(vctrl)={level:.7f}
.ic v(vx)={level + start[1]:.7f} v(pump_vx)={level + start[1]:.7f}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {SPUR_MAX_STEP:.3e}
wrdata {name}.txt v(ref) v(fdiv) v(vc) v(vx) v(vctrl) i(vmeter_main) i(vmeter_aux)
.endc
.end
"""


SPUR_NODES = ["v(ref)", "v(fdiv)", "v(vc)", "v(vx)", "v(vctrl)", "i(vmeter_main)", "i(vmeter_aux)"]


def spur_run(env, text, name, gain, trim, offsets, bias_start, start, runs, nodesets=""):
    """One run from the operating point, a cycle for each source offset; the skew at the detector and the
    main and auxiliary charge of each cycle."""
    cycles = len(offsets)
    stop = reference_delay() + (cycles - 0.5) * PERIOD + 20e-12
    deck = seeded(spur_deck(env, text, name, gain, trim, offsets, stop, bias_start, start), nodesets)
    data = bench.simulate(env, name, deck, stop, SPUR_NODES, runs, f", {stop * 1e9:.1f} ns")
    skew = pin_skew(data, float(env["SIGNOFF_VDD"]))
    if len(skew) != cycles:
        raise signals.MeasureError(f"{name}: {len(skew)} reference edges for {cycles} cycles")
    edges = reference_delay() + PERIOD * np.arange(cycles)
    main = spectrum.cycle_charges(data["time"], data["i(vmeter_main)"], edges, PERIOD, ENABLE)
    auxiliary = spectrum.cycle_charges(data["time"], data["i(vmeter_aux)"], edges, PERIOD, ENABLE)
    return data, skew, main, auxiliary


def search(env, text, gain, trim, lag, drive_skew, bias_start, start, runs, name, nodesets):
    """A search run at a divider lag: (lag, net charge) and (lag, main charge) of its second cycle, the first
    after the detector's enable being left out."""
    _, skew, main, auxiliary = spur_run(env, text, name, gain, trim, [lag - drive_skew] * 2, bias_start,
                                        start, runs, nodesets)
    charge = float(main[1] + auxiliary[1])
    print(f"  {name}: divider {skew[1] * 1e12:+.2f} ps behind the reference at the detector, charge a cycle "
          f"{charge * 1e18:+.1f} aC (main {main[1] * 1e18:+.1f}, auxiliary {auxiliary[1] * 1e18:+.1f})", flush=True)
    return (float(skew[1]), charge), (float(skew[1]), float(main[1]))


def first_lag(point, net_current):
    """Lag at which the net current would take the search point's charge away, at least SMALLEST_STEP from it
    and at most LARGEST_STEP."""
    lag, charge = point
    if not net_current > 0:
        raise BenchError(f"the net pump current must be positive, not {net_current}")
    step = -charge / net_current
    return lag + math.copysign(min(max(abs(step), SMALLEST_STEP), LARGEST_STEP), step)


def main_charge_at(mains, lag, main_current):
    """The main pump's charge a cycle at a lag: on the line through the two points nearest it, or from a single
    point with the main current as the slope."""
    nearest = sorted(mains, key=lambda point: abs(point[0] - lag))[:2]
    if len(nearest) == 1 or nearest[0][0] == nearest[1][0]:
        return nearest[0][1] + main_current * (lag - nearest[0][0])
    (near_lag, near), (far_lag, far) = nearest
    return near + (far - near) * (lag - near_lag) / (far_lag - near_lag)


def filter_orbit(filter_, main_charge, period, lead):
    """vc, vx and vctrl less vctrl itself, lead before the pumps' pulse, on the filter's periodic orbit.

    Each cycle the main pump puts main_charge on C2 and the auxiliary pump
    takes as much from C1, so the net charge is zero and the orbit is fixed
    up to a common level."""
    r1, c1, c2, r2, c3 = (filter_[name] for name in ("r1", "c1", "c2", "r2", "c3"))
    if not all(value > 0 for value in (r1, c1, c2, r2, c3)) or not 0 <= lead < period:
        raise BenchError(f"filter orbit: need positive parts and 0 <= lead < period, not {filter_}, {lead}")
    system = np.array([[-(1 / r1 + 1 / r2) / c2, 1 / (r1 * c2), 1 / (r2 * c2)],
                       [1 / (r1 * c1), -1 / (r1 * c1), 0],
                       [1 / (r2 * c3), 0, -1 / (r2 * c3)]])
    kick = np.array([main_charge / c2, -main_charge / c1, 0.0])
    cycle = expm(system * period)
    before = np.linalg.lstsq(np.eye(3) - cycle, cycle @ kick, rcond=None)[0]
    state = expm(system * (period - lead)) @ (before + kick)
    return state - state[2]


def figures(data, gain, reference_hz):
    """Ripple harmonics of vctrl over the last cycles with a line fitted out, the spurs, and the drift of vc
    from cycle to cycle over the last two."""
    period = 1 / reference_hz
    start = reference_delay() + (FINAL_CYCLES - RIPPLE_CYCLES - 0.5) * period
    amplitudes, slope, residual = spectrum.harmonics(data["time"], data["v(vctrl)"], period, start, RIPPLE_CYCLES,
                                                     HARMONICS)
    levels = spectrum.spur_dbc(gain["kvco"], amplitudes, reference_hz)
    last = reference_delay() + (FINAL_CYCLES - 1.5) * period
    drift = cycle_mean(data["time"], data["v(vc)"], last, period) - \
        cycle_mean(data["time"], data["v(vc)"], last - period, period)
    return amplitudes, levels, drift, slope * period, residual


def cycle_mean(time, value, start, period):
    grid = np.linspace(start, start + period, 2001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / period)


def cpu_total(runs):
    own = resource.getrusage(resource.RUSAGE_SELF)
    return sum(cpu for _, cpu in runs.items), own.ru_utime + own.ru_stime


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    target = RATIO * REFERENCE_HZ
    print(f"spur bench: corner {env['SIGNOFF_CORNER']}, vdd {vdd} V, integer mode N = {RATIO} "
          f"({target / 1e9:.2f} GHz); schematic, every block on transistors", flush=True)
    text, extra = leaf_text(env)
    if extra:
        print("  the ring's loads come from " + ", ".join(str(path) for path in extra)
              + ", because the bench's cells do not list them", flush=True)
    runs = bench.Runs()

    # Bias leaf on its orbit, search levels, drive skew
    print("bias leaf onto its orbit", flush=True)
    bias_start, _ = bench.settle_bias(env, text, runs)
    ladder, drive_skew = front_run(env, text, bias_start, runs)
    print(f"  V_lo {ladder['lo']:.4f}, V_mid {ladder['mid']:.4f}, V_hi {ladder['hi']:.4f} V; the divider drive "
          f"reaches the detector {drive_skew * 1e12:+.2f} ps after the reference from aligned sources", flush=True)

    # Ring gain in the band the search picks
    print("ring with the bias leaf: the band search at V_mid, halving the codes, then two levels around the "
          "locked level", flush=True)
    gain = ring_gain(env, text, extra, bias_start, ladder, target, runs)
    filter_ = fit.filter_values(text, env["SIGNOFF_RSCALE"], env["SIGNOFF_CSCALE"])
    per_volt = gain["kvco"] / target
    trim, place, clamped = clamped_trim(per_volt, filter_["r1"])
    print(f"  band {gain['band']}, locked level {gain['level']:.4f} V, K_VCO {gain['kvco'] / 1e6:.1f} MHz/V "
          f"({per_volt:.3f} per volt); I_CPM R1 K_VCO/f {I_CPM * filter_['r1'] * per_volt:.4f} with I_CPM at its "
          f"nominal {I_CPM * 1e6:.0f} uA and R1 {filter_['r1'] / 1e3:.2f} kOhm (the pump current itself is not "
          f"measured here) falls at {place:.2f} on the trim codes", flush=True)

    # Take the end code where the calibration would fail, and say so
    if clamped:
        print(f"  beyond the trim's reach: {place:.2f} lies more than half a step past code {trim}, the end of the "
              f"trim's range. A calibration that counted this gain would set cal_failed, keep its last good trim "
              f"and leave the loop open at V_mid. The spur below is measured at trim {trim}, as if the trim were "
              f"clamped at the end of its range. The logic counts the real pump's step up from V_mid, which this "
              f"bench does not, and the model bench runs it.", flush=True)
    else:
        print(f"  trim {trim}, the code the gain calibration picks", flush=True)

    # Divider lag for zero net charge a cycle
    print("detector, both pumps (auxiliary enabled), filter and bias leaf; search for zero net charge a cycle from "
          "the detector's static point (edges together at its inputs), then where the nominal net current of "
          f"{NET_SHARE} I_CPM would take the first point's charge away", flush=True)
    points, mains = [], []
    main_current = I_CPM * TRIM_STEP ** (trim - 3)
    lag, nodesets = 0.0, ""
    for number in (1, 2):
        charge = main_charge_at(mains, lag, main_current) if mains else 0.0
        start = filter_orbit(filter_, charge, PERIOD, reference_delay() + lag)
        point, main_point = search(env, text, gain, trim, lag, drive_skew, bias_start, start, runs,
                                   f"search{number}", nodesets)
        points.append(point)
        mains.append(main_point)
        lag = first_lag(point, NET_SHARE * main_current)
        nodesets = nodesets or solution(env, "search1")

    # Final runs on the line through the two points of least charge, the
    # second only where the first misses the balance
    ctotal = filter_["c1"] + filter_["c2"] + filter_["c3"]
    for attempt in range(1, FINAL_RUNS + 1):
        lag, _ = spectrum.balance_offset(points)
        start = filter_orbit(filter_, main_charge_at(mains, lag, main_current), PERIOD, reference_delay() + lag)
        name = f"final{attempt}"
        data, skews, main, auxiliary = spur_run(env, text, name, gain, trim, [lag - drive_skew] * FINAL_CYCLES,
                                                bias_start, start, runs, nodesets)
        skew = float(np.mean(skews[1:]))
        charge = float(np.mean(main[1:] + auxiliary[1:]))
        points.append((skew, charge))
        mains.append((skew, float(np.mean(main[1:]))))
        _, slope = spectrum.balance_offset(points)
        miss = charge / slope
        print(f"  {name}: divider {skew * 1e12:+.2f} ps behind the reference, vc and vx started "
              f"{start[0] * 1e3:+.3f} and {start[1] * 1e3:+.3f} mV from vctrl on the filter's orbit; residual "
              f"charge {charge * 1e18:+.2f} aC a cycle, {miss * 1e12:+.2f} ps of lag", flush=True)
        if abs(miss) <= BALANCE_TOLERANCE:
            break
    else:
        print(f"  the balance stays {miss * 1e12:+.2f} ps away after {FINAL_RUNS} final runs; its drift is removed "
              f"with the line", flush=True)
    print(f"  the residual charge moves the filter by {charge / ctotal * 1e6:+.3f} uV a cycle on its "
          f"{ctotal * 1e12:.1f} pF", flush=True)

    # vc must stay inside the levels where K_VCO was measured
    low, high = gain["levels"]
    vc = data["v(vc)"]
    if np.min(vc) < low or np.max(vc) > high:
        raise BenchError(f"vc left the locked window {low:.4f} to {high:.4f} V: {np.min(vc):.5f} to "
                         f"{np.max(vc):.5f} V")

    amplitudes, levels, drift, vctrl_line, residual = figures(data, gain, REFERENCE_HZ)
    harmonic, worst = spectrum.largest(levels)
    for number, (amplitude, level) in enumerate(zip(amplitudes, levels), 1):
        print(f"  harmonic {number} ({number * REFERENCE_HZ / 1e6:.0f} MHz): ripple {amplitude * 1e6:.3f} uV, "
              f"spur {level:.2f} dBc", flush=True)
    print(f"  drift: vc moved {drift * 1e6:+.3f} uV from the second cycle's mean to the last's, and the line fitted "
          f"out of vctrl with the harmonics over the last cycle {vctrl_line * 1e6:+.3f} uV; the fit leaves "
          f"{residual * 1e6:.3f} uV rms", flush=True)

    spice_cpu, script_cpu = cpu_total(runs)
    print("CPU minutes by run: " + ", ".join(f"{name} {cpu / 60:.3f}" for name, cpu in runs.items), flush=True)
    print(f"CPU minutes: {spice_cpu / 60:.2f} in ngspice, {script_cpu / 60:.2f} in this script, "
          f"{(spice_cpu + script_cpu) / 60:.2f} in all (budget {BUDGET_MINUTES})", flush=True)
    print("Figures from the schematic: ripple of vctrl over the last reference cycle with the PFD, pumps, filter "
          "and bias leaf on transistors, and the ring's K_VCO measured on transistors at this corner", flush=True)
    if clamped:
        print(f"The calibration's rule finds no code here (trim_clamped = 1), and the spur is that of trim {trim} at "
              f"the end of the trim's range", flush=True)
    print(f"ref_spur_dbc = {worst:.2f}")
    print(f"ref_spur_harmonic = {harmonic}")
    print(f"ripple_h1_uv = {amplitudes[0] * 1e6:.3f}")
    print(f"ripple_h2_uv = {amplitudes[1] * 1e6:.3f}")
    print(f"kvco_mhz_per_v = {gain['kvco'] / 1e6:.1f}")
    print(f"band = {gain['band']}")
    print(f"trim = {trim}")
    print(f"trim_place = {place:.3f}")
    print(f"trim_clamped = {int(clamped)}")
    print(f"vc_level_v = {gain['level']:.4f}")
    print(f"phase_offset_ps = {skew * 1e12:.2f}")
    print(f"drift_uv_per_cycle = {drift * 1e6:.3f}")
    print(f"cpu_minutes = {(spice_cpu + script_cpu) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
