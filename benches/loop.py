#!/usr/bin/env python3
# Transistor loop at 3.2 GHz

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

from measure import signals, spice  # noqa: E402

VVP = ROOT / "build" / "cosim" / "loop_logic.vvp"
LOOP_CORNERS = ("tt",)
PLOT = ROOT / "doc" / "plots" / "lock_transient_tt.png"

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
INT_PART = 12
FRAC = 52429
TARGET_HZ = REFERENCE_HZ * (INT_PART + FRAC / 65536)
TRIM = 3
AUX_DELAY = 4

# Band choice as the start-up search makes it: the lowest band that reaches
# the target with vc at V_hi, confirmed below the target at V_lo
V_HIGH = 0.48
V_LOW = 0.22
PRESET_POINTS = (0.22, 0.30, 0.40, 0.48)
PRESET_PPM = 100
HOLD = 3e-9
RING_REF_DELAY = 1e-9
HOLD_SETTLE = 1e-9

# Start near lock, at the loop's own balance.  The modulator moves the
# divider edges by up to about 600 ps from cycle to cycle in a pattern that
# repeats every ALIGN_CYCLES reference cycles at this fraction, once it has
# left its start-up sequence (six divider cycles from reset, so after
# MODULATOR_START).  The loop settles where the mean of that pattern gives
# no net charge to the integrating capacitor, which the pumps' mismatch
# moves off zero.  So the bench measures the pattern on the whole deck with
# the detector held off, finds that balance with the detector and pumps at
# the preset vc, and enables the detector with the divider PHASE_ERROR past
# it and vx at its balance (doc/notes/loop-start-phase.md).
MODULATOR_START = 25e-9
ALIGN_CYCLES = 5
ALIGN_STOP = MODULATOR_START + (ALIGN_CYCLES + 1.3) * REFERENCE_PERIOD
# The ring's output frequency rises by about 700 ppm over the first 12 ns
# of a run, while the ring's current settles from the operating point, so
# frequencies are measured from FREQUENCY_FROM on.
FREQUENCY_FROM = 15e-9
CHECK_STOP = FREQUENCY_FROM + 3 * REFERENCE_PERIOD
ALIGN_RUNS = 3
PHASE_ERROR = 5e-12
BALANCE_TRIALS = (-60e-12, 0.0, 60e-12)
BALANCE_WARM = 5
BALANCE_CYCLES = 10
BALANCE_START = 2e-9

# Two windows at the end of the run, each holding the modulator's pattern
# twice.  Each fits the output phase at the reference edges to a frequency
# and a free offset for each place in the pattern, so the pattern's wander
# and the loop's answer to it, which repeat with it, do not move the figure
# (tests/test_signals.py: well under 20 ppm for the plan's linear loop at
# N = 12.8 once it has settled).
WINDOW = 40e-9
SETTLE = 40e-9
MAX_STEP = 5e-12
# Integration settings.  Trap stopped the closed loop with a time step too
# small (at 52.5 ns, every time), and gear with chgtol = 1e-15 stopped the
# ring decks on the bias leaf's tail node and on the reference pad, as did
# trap with 1e-15; gear with 1e-16 ran those, at about twice the CPU time.
# Each deck uses the setting that ran it, and a run that fails fails the
# bench.  See doc/notes/loop-integration.md.
OPTIONS = "method=gear rshunt=1e10 chgtol=1e-15"
RING_OPTIONS = "method=gear rshunt=1e10 chgtol=1e-16"

# Runs of the split (doc/notes/loop-cpu-time.md): beside the closed loop, a
# run with a further STEP of phase error over STEP_CYCLES reference cycles.
# The modulator's pattern is the same in both, so the difference of their
# phase errors is the loop's own correction of the step.
STEP = 20e-12
STEP_CYCLES = 10

HEADER = """\
.include ${header}
.include ${netlist}
.include ${root}/build/netlist/kitcells.spice
.include ${root}/spice/divider.sp
.include ${root}/spice/sinter_tile.sp

vsupply vdd 0 {vdd}

* reference pad, 50 ohm source with 20 ps edges, into its route
vreference ref_source 0 pulse(0 {vdd} ${ref_delay} 20p 20p 1.98n 4n)
rreference ref_source ref 50
creference ref 0 10f
"""

# The op needs the ring kicked off its metastable point and rshunt for the
# divider's latches; see doc/notes/loop-operating-point.md
START = """\
${bias_start}
.ic v(${ring}.p0)=0 v(${ring}.n0)={vdd} v(${ring}.p1)={vdd} v(${ring}.n1)=0
.ic v(${ring}.p2)=0 v(${ring}.n2)={vdd} v(${ring}.p3)={vdd} v(${ring}.n3)=0
.options ${options}
"""

RING_DECK = """\
* sinter-tile ring at the loop's corner
""" + HEADER + """
* ring with its loop neighbours: bias, output buffer, divider at N = 12
xbias ref vdd icp ilim iring vmid vlo vhi vdd 0 bias
ricp icp 0 35k
xring vctrl band0 band1 band2 ilim iring outp outn vdd 0 ring
xout outp outn vdd clk_out vdd 0 outbuf
cload clk_out 0 20f
xdiv outp fdiv 0 0 vdd 0 vdd 0 vdd 0 divider
cdiv fdiv 0 3f

* control and band staircase
vcontrol vctrl 0 pwl(${control})
vband0 band0 0 pwl(${band0})
vband1 band1 0 pwl(${band1})
vband2 band2 0 pwl(${band2})

""" + START + """
.control
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(clk_out)
.endc
.end
"""

LOOP_DECK = """\
* sinter-tile transistor loop
""" + HEADER + """.include ${root}/benches/behav/loop_logic.sp

.model loop_logic_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["${vvp}" "+int_a=${int_part}" "+frac_a=${frac}" "+int_b=${int_part}"
+ "+frac_b=${frac}" "+aux_delay=${aux_delay}"]

* logic in d_cosim, reset pulse first
vreset rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0 1n 0 1.02n {vdd})
vselect ratio_select 0 0
vrestart aux_restart 0 0
xlogic fdiv ref rst_n ratio_select aux_restart logic_r0 logic_r1 logic_r2 logic_r3
+ logic_e3 logic_e4 logic_aux ratio0 ratio1 ratio2 ratio3 ratio4 loop_logic vdd={vdd}

* logic outputs through kit buffers
xbuffer_r0 logic_r0 vdd 0 r0 BUFx2_ASAP7_75t_L
xbuffer_r1 logic_r1 vdd 0 r1 BUFx2_ASAP7_75t_L
xbuffer_r2 logic_r2 vdd 0 r2 BUFx2_ASAP7_75t_L
xbuffer_r3 logic_r3 vdd 0 r3 BUFx2_ASAP7_75t_L
xbuffer_e3 logic_e3 vdd 0 e3 BUFx2_ASAP7_75t_L
xbuffer_e4 logic_e4 vdd 0 e4 BUFx2_ASAP7_75t_L
xbuffer_aux logic_aux vdd 0 aux_en BUFx2_ASAP7_75t_L

* detector enable from the bench, through a kit buffer
venable enable_source 0 pwl(0 0 ${enable} 0 ${enable_end} {vdd})
xbuffer_enable enable_source vdd 0 pfd_en BUFx2_ASAP7_75t_L

* preset register codes, held static for the run
${codes}

xtop ref clk_out fdiv r0 r1 r2 r3 e3 e4 aux_en trim0 trim1 trim2 band0 band1 band2
+ pfd_en force_en vforce bias_en out_en vdd 0 sinter_tile
cload clk_out 0 20f

.ic v(xtop.vc)=${vc} v(xtop.vx)=${vx} v(xtop.vctrl)=${vc}
""" + START + """
.control
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk_out) v(fdiv) v(ref) v(xtop.vctrl) v(xtop.vc) v(xtop.vx) v(aux_en)
.endc
.end
"""


BIAS_DECK = """\
* sinter-tile bias settling
.include ${header}
.include ${netlist}

vsupply vdd 0 {vdd}
vreference ref_source 0 pulse(0 {vdd} ${ref_delay} 20p 20p 1.98n 4n)
rreference ref_source ref 50
creference ref 0 10f
xbias ref vdd icp ilim iring vmid vlo vhi vdd 0 bias
vicp icp 0 0.35
vilim ilim 0 0.35
viring iring 0 0.35
.options ${options}

.control
tran 1p ${stop} 0 20p
set wr_singlescale
set wr_vecnames
wrdata bias.dat ${nodes}
.endc
.end
"""
BIAS_SETTLE = 600e-9

BALANCE_DECK = """\
* sinter-tile detector and pumps at the preset control voltage
.include ${header}
.include ${netlist}
.include ${root}/build/netlist/kitcells.spice

vsupply vdd 0 {vdd}
vreference ref_source 0 pulse(0 {vdd} ${ref_delay} 20p 20p 1.98n 4n)
rreference ref_source ref 50
creference ref 0 10f
xbias ref vdd icp ilim iring vmid vlo vhi vdd 0 bias
vilim ilim 0 0.35
viring iring 0 0.35

* divider edges in the measured pattern, through a kit buffer
vdivider divider_source 0 pwl(${divider})
xbuffer_divider divider_source vdd 0 fdiv BUFx2_ASAP7_75t_L
cdivider fdiv 0 3f
venable enable_source 0 pwl(0 0 1n 0 1.02n {vdd})
xbuffer_enable enable_source vdd 0 pfd_en BUFx2_ASAP7_75t_L

xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vdd trim0 trim1 trim2 icp vc vx vdd 0 pump
${codes}
* the filter's two nodes held at the preset
vcontrol vc 0 ${vc}
vintegral vx 0 ${vc}
${bias_start}
.options ${options}

.control
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata balance.dat v(ref) v(fdiv) i(vcontrol) i(vintegral)
.endc
.end
"""
SETTLED = {}


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run this bench through signoff (make loop): {', '.join(missing)} not set")
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: run make cosim first")
    return {name: os.environ[name] for name in names}


def common(env, ring, ref_delay, bias_start="", options=OPTIONS):
    return {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "root": ROOT,
            "ring": ring, "ref_delay": f"{ref_delay:.6e}", "options": options,
            "max_step": f"{MAX_STEP:.3e}", "bias_start": bias_start}


def subcircuit_nets(env, name):
    """Internal nets of one leaf, read from the netlists that signoff names."""
    includes = [line.split(None, 1)[1].strip().strip('"')
                for line in Path(env["SIGNOFF_NETLIST"]).read_text().splitlines()
                if line.lower().startswith(".include")]
    for path in includes:
        lines = Path(path).read_text().splitlines()
        for index, line in enumerate(lines):
            words = line.split()
            if words[:2] == [".subckt", name]:
                ports = set(words[2:])
                nets = []
                for body in lines[index + 1:]:
                    words = body.split()
                    if not words or words[0].startswith("*"):
                        continue
                    if words[0].lower().startswith(".ends"):
                        return nets
                    count = 4 if words[0][0] in "NnMm" else 2
                    nets += [net for net in words[1:1 + count] if net not in ports and net not in nets]
    raise BenchError(f"no subcircuit {name} in the netlists of {env['SIGNOFF_NETLIST']}")


def settled_bias(env, ref_delay, prefix, runs):
    """.ic lines that start the bias leaf in its switching steady state.

    Its switched-capacitor reference settles over some hundred nanoseconds
    from the operating point, so the bias runs alone for BIAS_SETTLE, a whole
    number of reference periods, with the reference phase of the deck."""
    key = (round(ref_delay * 1e15), prefix)
    if key in SETTLED:
        return SETTLED[key]
    nets = subcircuit_nets(env, "bias")
    values = dict(common(env, "", ref_delay), stop=f"{BIAS_SETTLE:.6e}",
                  nodes=" ".join(f"v(xbias.{net})" for net in nets))
    data = simulate(env, f"bias_{ref_delay * 1e12:.0f}ps", string.Template(BIAS_DECK).substitute(values),
                    BIAS_SETTLE, ["bias"] + [f"v(xbias.{net})" for net in nets], runs)
    SETTLED[key] = "\n".join(f".ic v({prefix}.{net})={data[f'v(xbias.{net})'][-1]:.6f}" for net in nets)
    return SETTLED[key]


def simulate(env, name, text, stop, nodes, runs):
    """Run a deck in its own folder; a failed run fails the bench."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    _, cpu = spice.run(text, folder, name)
    data = spice.read_wrdata(folder / (nodes[0] + ".dat"), nodes[1:])
    spice.check_end(data["time"], stop, folder / f"{name}.sp")
    runs.append((name, stop, cpu))
    options = next(line for line in text.splitlines() if line.startswith(".options")).split(None, 1)[1]
    print(f"  {name}: {stop * 1e9:.0f} ns simulated with {options}, {cpu / 60:.1f} CPU minutes", flush=True)
    return data


def rising_edges(data, node, vdd, after=0.0, least=3):
    times = signals.edges(data["time"], data[node], vdd / 2, "rise")
    times = times[times > after]
    if len(times) < least:
        raise signals.MeasureError(f"{node}: too few rising edges after {after * 1e9:.1f} ns")
    return times


def ring_frequencies(env, vdd, name, segments, runs):
    """Output frequency in each (band, vctrl) segment of a staircase."""
    # Start in band 0, where the ring leaves its kicked state in the fundamental
    segments = [(0, segments[0][1])] + list(segments)
    control, bits = [], {0: [], 1: [], 2: []}
    for index, (band, level) in enumerate(segments):
        start = index * HOLD
        control.append(f"{start:.4e} {level:.6f} {start + HOLD - 20e-12:.4e} {level:.6f}")
        for bit in bits:
            value = f"{vdd * (band >> bit & 1):.4f}"
            bits[bit].append(f"{start:.4e} {value} {start + HOLD - 20e-12:.4e} {value}")
    stop = len(segments) * HOLD
    bias_start = settled_bias(env, RING_REF_DELAY, "xbias", runs)
    values = dict(common(env, "xring", RING_REF_DELAY, bias_start, RING_OPTIONS), stop=f"{stop:.6e}",
                  control=" ".join(control),
                  band0=" ".join(bits[0]), band1=" ".join(bits[1]), band2=" ".join(bits[2]))
    data = simulate(env, name, string.Template(RING_DECK).substitute(values), stop,
                    ["ring", "v(clk_out)"], runs)
    edges = rising_edges(data, "v(clk_out)", vdd)
    frequencies = []
    for index, (band, level) in enumerate(segments[1:], start=1):
        low, high = index * HOLD + HOLD_SETTLE, (index + 1) * HOLD
        frequencies.append(signals.frequency(edges[(edges > low) & (edges < high)]))
        print(f"    band {band} at vctrl = {level:.5f} V: {frequencies[-1] / 1e9:.5f} GHz", flush=True)
    return np.array(frequencies)


def choose_band(env, vdd, runs):
    """Lowest band reaching the target at V_hi, confirmed below it at V_lo."""
    high = ring_frequencies(env, vdd, "ring_search", [(band, V_HIGH) for band in range(8)], runs)
    reaching = np.nonzero(high >= TARGET_HZ)[0]
    if len(reaching) == 0:
        raise BenchError(f"no band reaches {TARGET_HZ / 1e9:.4f} GHz at {V_HIGH} V")
    return int(reaching[0])


def preset_voltage(env, vdd, band, runs):
    """Control voltage of the target and the slope of log f there, from a fit of log f."""
    levels = np.array(PRESET_POINTS)
    frequencies = ring_frequencies(env, vdd, "ring_preset", [(band, level) for level in levels], runs)
    if frequencies[0] > TARGET_HZ:
        raise BenchError(f"band {band} is above the target at {V_LOW} V: no band brackets it")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"band {band}: frequency does not rise with vctrl ({frequencies})")
    fit = np.polyfit(levels, np.log(frequencies), 2)
    grid = np.linspace(levels[0], levels[-1], 3001)
    vc = float(np.interp(np.log(TARGET_HZ), np.polyval(fit, grid), grid))
    return vc, float(np.polyval(np.polyder(fit), vc))


def loop_deck(env, band, vc, stop, ref_delay, enable, runs, bias_delay=None, vx=None, force=False):
    """The whole deck.  With force, the filter's force switch holds vc at vc until the enable,
    its enable going low through a kit buffer there, as calibration would leave it."""
    codes = {"band0": band & 1, "band1": band >> 1 & 1, "band2": band >> 2 & 1,
             "trim0": TRIM & 1, "trim1": TRIM >> 1 & 1, "trim2": TRIM >> 2 & 1,
             "bias_en": 1, "out_en": 1}
    lines = [f"vcode_{net} {net} 0 {'{vdd}' if level else 0}" for net, level in codes.items()]
    if force:
        lines.append(f"vforce_source force_source 0 pwl(0 {{vdd}} {enable:.6e} {{vdd}} {enable + 20e-12:.6e} 0)")
        lines.append("xbuffer_force force_source vdd 0 force_en BUFx2_ASAP7_75t_L")
    else:
        lines.append("vcode_force_en force_en 0 0")
    lines.append(f"vforce_level vforce 0 {vc:.6f}")
    values = dict(common(env, "xtop.xring", ref_delay, settled_bias(env, ref_delay if bias_delay is None else bias_delay,
                                                                 "xtop.xbias", runs)),
                  vvp=VVP, int_part=INT_PART, frac=FRAC, aux_delay=AUX_DELAY,
                  enable=f"{enable:.6e}", enable_end=f"{enable + 20e-12:.6e}",
                  codes="\n".join(lines), vc=f"{vc:.6f}", vx=f"{vc if vx is None else vx:.6f}",
                  stop=f"{stop:.6e}")
    return string.Template(LOOP_DECK).substitute(values)


LOOP_NODES = ["loop", "v(clk_out)", "v(fdiv)", "v(ref)", "v(xtop.vctrl)", "v(xtop.vc)", "v(xtop.vx)"]


def reference_crossing(data, vdd, ref_delay):
    """Delay from the reference source's pulse start to its mid-swing crossing at the pad."""
    crossing = rising_edges(data, "v(ref)", vdd, least=1)[0]
    return (crossing - ref_delay) % REFERENCE_PERIOD


def whole_deck_error(env, vdd, band, vc, stop, name, runs):
    """Output frequency error of the whole deck with the detector held off, from FREQUENCY_FROM."""
    text = loop_deck(env, band, vc, stop, RING_REF_DELAY, 2 * stop, runs)
    data = simulate(env, name, text.replace("loop.dat", f"{name}.dat"), stop, [name] + LOOP_NODES[1:], runs)
    error = signals.ppm(signals.frequency(rising_edges(data, "v(clk_out)", vdd, FREQUENCY_FROM)), TARGET_HZ)
    return data, error


def align(env, vdd, band, vc, slope, runs):
    """Modulator pattern and a first correction of vc from a run of the whole deck, detector held off.

    The run lasts until the pattern has repeated once after MODULATOR_START
    and gives the frequency error, which corrects vc by the ring's measured
    slope, and ALIGN_CYCLES + 1 divider edges, moved by that correction."""
    data, error = whole_deck_error(env, vdd, band, vc, ALIGN_STOP, "align0", runs)
    crossing = reference_crossing(data, vdd, RING_REF_DELAY)
    divider = rising_edges(data, "v(fdiv)", vdd, MODULATOR_START, least=ALIGN_CYCLES + 1)[:ALIGN_CYCLES + 1]
    ratios = divider_ratios(rising_edges(data, "v(clk_out)", vdd), divider)
    vc -= error * 1e-6 / slope
    divider = divider * (1 + error * 1e-6)
    offsets = signals.grid_offsets(divider[:ALIGN_CYCLES], REFERENCE_PERIOD)
    print(f"    output {error:+.0f} ppm, vc corrected to {vc:.5f} V; modulator pattern after "
          f"{MODULATOR_START * 1e9:.0f} ns: ratios " + " ".join(str(ratio) for ratio in ratios)
          + "; divider offsets " + " ".join(f"{offset * 1e12:+.0f}" for offset in offsets)
          + f" ps, mean {offsets.mean() * 1e12:+.0f} ps", flush=True)
    return vc, divider, offsets, ratios, crossing


def check_preset(env, vdd, band, vc, slope, divider, runs):
    """Shorter runs of the whole deck until the output is within PRESET_PPM; the edges follow vc.

    The last run's error also corrects vc, by the ring's measured slope, as
    the runs before showed that correction to hold within about 5%."""
    for attempt in range(1, ALIGN_RUNS + 1):
        _, error = whole_deck_error(env, vdd, band, vc, CHECK_STOP, f"align{attempt}", runs)
        print(f"    output {error:+.0f} ppm at vc = {vc:.5f} V", flush=True)
        vc -= error * 1e-6 / slope
        divider = divider * (1 + error * 1e-6)
        if abs(error) < PRESET_PPM:
            print(f"    within {PRESET_PPM} ppm; vc corrected by that error to {vc:.5f} V", flush=True)
            return vc, error, divider
    raise BenchError(f"the output is still {error:+.0f} ppm off after {ALIGN_RUNS} checks of the whole deck")


def lpf_values(env):
    """R1, R2, C1, C2 and C3 of the filter leaf, from the netlist that signoff names, at this corner."""
    text = ""
    for path in [line.split(None, 1)[1].strip().strip('"')
                 for line in Path(env["SIGNOFF_NETLIST"]).read_text().splitlines()
                 if line.lower().startswith(".include")]:
        if re.search(r"(?m)^\.subckt lpf ", Path(path).read_text()):
            text = Path(path).read_text()
    values = {}
    for name, nodes, unit, scale in (("r1", "vc vx", "k", "rscale"), ("r2", "vc vctrl", "k", "rscale"),
                                     ("c1", "vx vss", "p", "cscale"), ("c2", "vc vss", "p", "cscale"),
                                     ("c3", "vctrl vss", "p", "cscale")):
        match = re.search(rf"(?m)^{name.upper()} {nodes} [rc]=\{{\s*([0-9.]+){unit}\s*\*\s*{scale}\s*\}}", text)
        if not match:
            raise BenchError(f"no {name.upper()} between {nodes} in the filter leaf")
        values[name] = float(match.group(1)) * {"k": 1e3, "p": 1e-12}[unit] * float(
            os.environ.get(f"SIGNOFF_{scale.upper()}", "1"))
    return values


def orbit(env, per_cycle, level):
    """Filter voltages a quarter period before each compare of the pattern, on the loop's periodic orbit.

    The pumps' charge of each cycle of the pattern (from the detector and
    pumps at the balance) goes into C2 and C1 as a step at its compare, and
    the filter runs freely between compares.  After enough patterns to
    settle, the voltages are shifted together so that vctrl averages level.
    The ring's answer to the ripple is left out.  Returns one (vc, vx, vctrl)
    row for each place in the pattern, and the means."""
    values = lpf_values(env)
    r1, r2, c1, c2, c3 = (values[name] for name in ("r1", "r2", "c1", "c2", "c3"))
    system = np.array([[-(1 / r1 + 1 / r2) / c2, 1 / (r1 * c2), 1 / (r2 * c2)],
                       [1 / (r1 * c1), -1 / (r1 * c1), 0],
                       [1 / (r2 * c3), 0, -1 / (r2 * c3)]])
    charges = np.array(per_cycle, dtype=float)
    charges[:, 0] -= charges.sum() / len(charges)
    steps = 40
    small = expm(system * REFERENCE_PERIOD / steps)
    state = np.zeros(3)
    for _ in range(300):
        trace = []
        for charge in charges:
            state = state + [charge[0] / c2, charge[1] / c1, 0.0]
            for step in range(steps):
                trace.append(state)
                state = small @ state
    trace = np.array(trace)
    shift = level - trace[:, 2].mean()
    places = np.array([trace[(place * steps - steps // 4) % len(trace)] for place in range(len(charges))])
    return places + shift, trace.mean(axis=0) + shift


def balance(env, vdd, vc, pattern, runs):
    """Mean divider lag at which the pumps give the integrating capacitor no net charge.

    Detector, pumps and bias run with vc and vx held at the preset and the
    divider edges in the modulator's pattern, at BALANCE_TRIALS of lag.  Over
    BALANCE_CYCLES whole cycles after BALANCE_WARM, the sum of the charges
    into vc and vx is fitted against the measured mean lag.  Returns that lag
    and the auxiliary pump's mean current there, which the filter's R1
    carries at balance."""
    count = BALANCE_WARM + BALANCE_CYCLES + 1
    stop = BALANCE_START + (count + 0.5) * REFERENCE_PERIOD
    codes = "\n".join(f"vcode_trim{bit} trim{bit} 0 {'{vdd}' if TRIM >> bit & 1 else 0}" for bit in range(3))
    decks = {}
    for trial in BALANCE_TRIALS:
        points = []
        for cycle in range(count + 1):
            edge = BALANCE_START + cycle * REFERENCE_PERIOD + pattern[cycle % len(pattern)] + trial
            points.append(f"{edge:.5e} 0 {edge + 20e-12:.5e} {{vdd}} {edge + 1e-9:.5e} {{vdd}} {edge + 1.02e-9:.5e} 0")
        values = dict(common(env, "", BALANCE_START, settled_bias(env, BALANCE_START, "xbias", runs)),
                      divider=" ".join(points), codes=codes, vc=f"{vc:.6f}", stop=f"{stop:.6e}")
        decks[trial] = string.Template(BALANCE_DECK).substitute(values)
    nodes = ["balance", "v(ref)", "v(fdiv)", "i(vcontrol)", "i(vintegral)"]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {trial: pool.submit(simulate, env, f"balance_{trial * 1e12:+.0f}ps", text, stop,
                                      nodes, runs) for trial, text in decks.items()}
        results = {trial: future.result() for trial, future in futures.items()}
    lags, charges, auxiliary, cycle_charges = [], [], [], []
    for trial in BALANCE_TRIALS:
        data = results[trial]
        reference = rising_edges(data, "v(ref)", vdd, BALANCE_START - REFERENCE_PERIOD / 4, least=count)
        divider = rising_edges(data, "v(fdiv)", vdd, BALANCE_START - REFERENCE_PERIOD / 2, least=count)
        low, high = BALANCE_WARM, BALANCE_WARM + BALANCE_CYCLES
        lag = float(np.mean(divider[low:high] - reference[low:high]))
        start, end = reference[low] - REFERENCE_PERIOD / 2, reference[high] - REFERENCE_PERIOD / 2
        inside = (data["time"] >= start) & (data["time"] <= end)
        time = data["time"][inside]
        into_vc = np.trapezoid(data["i(vcontrol)"][inside], time) / (end - start)
        into_vx = np.trapezoid(data["i(vintegral)"][inside], time) / (end - start)
        print(f"    divider lag {lag * 1e12:+.1f} ps: mean current into vc {into_vc * 1e9:+.1f} nA, "
              f"into vx {into_vx * 1e9:+.1f} nA", flush=True)
        lags.append(lag)
        charges.append(into_vc + into_vx)
        auxiliary.append(into_vx)
        # charge of each cycle into vc and vx, by place in the pattern
        places = np.zeros((len(pattern), 2))
        for cycle in range(low, high):
            span = (data["time"] >= reference[cycle] - REFERENCE_PERIOD / 2) & \
                   (data["time"] <= reference[cycle + 1] - REFERENCE_PERIOD / 2)
            places[cycle % len(pattern)] += [np.trapezoid(data[node][span], data["time"][span])
                                             for node in ("i(vcontrol)", "i(vintegral)")]
        cycle_charges.append(places / (BALANCE_CYCLES / len(pattern)))
    lags, charges = np.array(lags), np.array(charges)
    slope, offset = np.polyfit(lags, charges, 1)
    if not slope > 0 or np.any(np.diff(charges) <= 0):
        raise BenchError(f"the pumps' net current does not rise with the divider lag: {charges}")
    lag = -offset / slope
    if not lags[0] - 50e-12 < lag < lags[-1] + 50e-12:
        raise BenchError(f"the balance at {lag * 1e12:.0f} ps lies outside the trials")
    current = float(np.interp(lag, lags, auxiliary))
    weight = np.interp(lag, lags, np.arange(len(lags)))
    below = min(int(weight), len(lags) - 2)
    per_cycle = cycle_charges[below] + (weight - below) * (cycle_charges[below + 1] - cycle_charges[below])
    print(f"    balance at a divider lag of {lag * 1e12:+.1f} ps, {slope * 1e6 * 1e-12:.3f} uA a ps of lag "
          f"in net, auxiliary pump {current * 1e9:+.1f} nA into vx", flush=True)
    return lag, current, per_cycle


def divider_ratios(clock_edges, divider_edges):
    """Output cycles in each divider period: whole numbers within the divider's 4 to 31."""
    try:
        return signals.cycle_counts(clock_edges, divider_edges, 4, 31)
    except signals.MeasureError as error:
        raise BenchError(str(error)) from None


def correction(data, step_data, vdd, enable):
    """Phase error of the run with the step less that of the closed loop, cycle by cycle.

    Both runs see the same modulator sequence, so the difference starts at
    STEP (the divider lagging further) and must shrink as the loop speeds the
    ring; the divider must count the same in both."""
    lags = []
    counts = []
    for run in (step_data, data):
        clock = rising_edges(run, "v(clk_out)", vdd)
        reference = rising_edges(run, "v(ref)", vdd, enable, least=STEP_CYCLES + 1)[:STEP_CYCLES + 1]
        divider = rising_edges(run, "v(fdiv)", vdd, enable, least=STEP_CYCLES + 1)[:STEP_CYCLES + 1]
        lags.append(divider - reference)
        counts.append(divider_ratios(clock, divider))
    difference = (lags[0] - lags[1]) * 1e12
    print("divider lag of the step run less the loop's, by reference cycle after the enable (ps): "
          + " ".join(f"{value:+.1f}" for value in difference), flush=True)
    if not np.array_equal(counts[0], counts[1]):
        raise BenchError(f"the divider counted {counts[0]} with the step and {counts[1]} without")
    print(f"divider counts equal in both runs over {STEP_CYCLES} cycles: "
          + " ".join(str(int(count)) for count in counts[0]), flush=True)
    if abs(difference[0] - STEP * 1e12) > 5 or not abs(difference[-1]) < abs(difference[0]):
        raise BenchError(f"the loop did not correct a step of {STEP * 1e12:.0f} ps in {STEP_CYCLES} "
                         f"cycles: {difference[0]:+.1f} ps to {difference[-1]:+.1f} ps")
    print(f"correction of the step: {difference[0]:+.1f} ps at the enable, {difference[-1]:+.1f} ps "
          f"after {STEP_CYCLES} cycles", flush=True)


def plot(data, clock_edges, reference_edges, windows, errors, path, corner, period):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True)
    time_ns = data["time"] * 1e9
    for node, label in (("v(xtop.vc)", "vc"), ("v(xtop.vx)", "vx"), ("v(xtop.vctrl)", "vctrl")):
        top.plot(time_ns, data[node] * 1e3, linewidth=0.8, label=label)
    top.set_ylabel("control (mV)")
    top.legend(fontsize=8, loc="upper right")
    top.grid(alpha=0.3)

    cycle_times, cycle_hz = signals.cycle_frequency(clock_edges, reference_edges)
    bottom.plot(cycle_times * 1e9, signals.ppm(cycle_hz, TARGET_HZ), color="0.75", linewidth=0.6,
                label="per reference cycle")
    edges = reference_edges[reference_edges < clock_edges[-1]]
    phase = signals.phase_at(clock_edges, edges)
    span = edges[period:] - edges[:-period]
    pattern_ppm = signals.ppm((phase[period:] - phase[:-period]) / span, TARGET_HZ)
    bottom.plot((edges[period:] + edges[:-period]) / 2 * 1e9, pattern_ppm, color="tab:red", linewidth=1.2,
                marker=".", label=f"over each {period}-cycle pattern")
    limit = float(np.clip(1.3 * np.max(np.abs(pattern_ppm)), 500, 5000))
    for (start, stop), error in zip(windows, errors):
        bottom.axvspan(start * 1e9, stop * 1e9, color="tab:green", alpha=0.15)
        bottom.text((start + stop) / 2 * 1e9, 0.8 * limit, f"{error:+.1f} ppm", ha="center", fontsize=8)
    bottom.axhspan(-100, 100, color="tab:blue", alpha=0.25, label="\u00b1100 ppm")
    bottom.set_ylim(-limit, limit)
    bottom.set_ylabel("frequency error (ppm)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(alpha=0.3)
    top.set_title(f"Transistor loop at {corner} (schematic), N = {INT_PART + FRAC / 65536:.5f}, "
                  f"windows shaded", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    env = environment()
    corner = env["SIGNOFF_CORNER"]
    if corner not in LOOP_CORNERS:
        raise BenchError(f"the transistor loop is built for {', '.join(LOOP_CORNERS)} only; "
                         f"the blocks are first cuts at tt, and {corner} is not run yet")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    runs = []
    print(f"loop at {corner}: target {TARGET_HZ / 1e9:.6f} GHz (N = {INT_PART} + {FRAC}/65536)", flush=True)

    print("ring with its loop neighbours, band search at V_hi", flush=True)
    band = choose_band(env, vdd, runs)
    print(f"ring preset in band {band}", flush=True)
    vc, slope = preset_voltage(env, vdd, band, runs)
    print(f"band {band}: vc {vc:.5f} V from the fit, K_VCO/f {slope:.3f} per volt there", flush=True)

    print("whole deck with the detector held off: output frequency and the modulator's pattern", flush=True)
    vc, divider, offsets, pattern_ratios, crossing = align(env, vdd, band, vc, slope, runs)

    print("in parallel: the preset checked on the whole deck, and the divider lag of no net charge "
          "from the detector and pumps at the preset vc", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        checked = pool.submit(check_preset, env, vdd, band, vc, slope, divider, runs)
        balanced = pool.submit(balance, env, vdd, vc, offsets - offsets.mean(), runs)
        (vc, preset_error, divider), (lag, auxiliary, per_cycle) = checked.result(), balanced.result()
    print(f"preset vc {vc:.5f} V, output off the target by {preset_error:+.0f} ppm", flush=True)
    # The loop's periodic orbit at the enable: the pattern's charges leave vc
    # and vctrl off their mean there, and the auxiliary pump's mean current
    # in R1 holds vx above vc.  Until the enable the force switch holds vc at
    # the orbit's value, as calibration leaves it, and vx starts high enough
    # to decay through R1 to the orbit's value at the enable
    # (doc/notes/loop-start-phase.md).
    # The enable comes before the place in the pattern where the orbit's vc is
    # nearest its mean and vctrl nearest vc, so the forced start is closest
    # to the orbit; the ring runs at the forced vc until then, and the
    # divider edges are moved to match.
    places, mean = orbit(env, per_cycle, vc)
    place = int(np.argmin(np.abs(places[:, 0] - mean[0]) + np.abs(places[:, 2] - places[:, 0])))
    forced, vx_enable = places[place, 0], places[place, 1]
    divider = divider * (1 - slope * (forced - vc))
    centre = divider[0] + signals.grid_offsets(divider[:ALIGN_CYCLES], REFERENCE_PERIOD).mean()
    reference = centre - lag - PHASE_ERROR + place * REFERENCE_PERIOD
    ref_delay = (reference - crossing) % REFERENCE_PERIOD
    enable = reference - REFERENCE_PERIOD / 4
    values = lpf_values(env)
    vx = forced + (vx_enable - forced) * np.exp(enable / (values["r1"] * values["c1"]))
    print(f"    orbit: means vc {mean[0]:.5f}, vx {mean[1]:.5f}, vctrl {mean[2]:.5f} V; before the compare at "
          f"place {place} of the pattern vc {places[place, 0]:.5f}, vx {places[place, 1]:.5f}, "
          f"vctrl {places[place, 2]:.5f} V", flush=True)

    # one more reference period, so that the last window's edges all have a divider edge after them
    stop = enable + SETTLE + 2 * WINDOW + REFERENCE_PERIOD
    step_stop = enable + (STEP_CYCLES + 0.5) * REFERENCE_PERIOD
    print(f"closed loop: both pumps on from reset plus {AUX_DELAY} reference cycles, detector enabled at "
          f"{enable * 1e9:.2f} ns with the divider {lag * 1e12 + PHASE_ERROR * 1e12:+.1f} ps behind the "
          f"reference on the pattern's mean ({PHASE_ERROR * 1e12:.0f} ps past the balance); vc held at "
          f"{forced:.5f} V by the force switch until then, vx from {vx:.5f} V; "
          f"in parallel a run with {STEP * 1e12:.0f} ps more lag to {step_stop * 1e9:.1f} ns", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        closed = pool.submit(simulate, env, "loop", loop_deck(env, band, forced, stop, ref_delay, enable,
                                                              runs, vx=vx, force=True), stop, LOOP_NODES, runs)
        stepped = pool.submit(simulate, env, "step",
                              loop_deck(env, band, forced, step_stop, ref_delay - STEP, enable, runs,
                                        ref_delay, vx, True)
                              .replace("loop.dat", "step.dat"), step_stop, ["step"] + LOOP_NODES[1:], runs)
        data, step_data = closed.result(), stepped.result()
    correction(data, step_data, vdd, enable)

    # Phase at each reference edge after the enable, with a free offset for
    # each place in the modulator's pattern
    clock_edges = rising_edges(data, "v(clk_out)", vdd)
    reference_edges = rising_edges(data, "v(ref)", vdd, enable)
    divider_edges = rising_edges(data, "v(fdiv)", vdd, enable)
    count = min(len(reference_edges), len(divider_edges)) - 1
    ratios = divider_ratios(clock_edges, divider_edges[:count + 1])
    first = enable + SETTLE
    times = reference_edges[:count]
    in_windows = ratios[times >= first - REFERENCE_PERIOD / 2]
    period = signals.pattern_period(in_windows)
    if period != len(pattern_ratios) or not any(
            np.array_equal(np.roll(pattern_ratios, shift), in_windows[:period]) for shift in range(period)):
        raise BenchError(f"the modulator's pattern in the windows ({list(in_windows[:period])}) is not the "
                         f"one the start was aligned to ({list(pattern_ratios)})")
    print(f"divider periods: {len(ratios)} counted, ratios {int(ratios.min())} to {int(ratios.max())}; "
          f"in the windows the pattern " + " ".join(str(ratio) for ratio in in_windows[:period])
          + f" repeats every {period} cycles, as aligned", flush=True)
    phase = signals.phase_at(clock_edges, times)
    errors = signals.window_errors_pattern(times, phase, TARGET_HZ, period, first, WINDOW, 2)
    windows = [(first + number * WINDOW, first + (number + 1) * WINDOW) for number in range(2)]
    for (start, end), error in zip(windows, errors):
        print(f"window {start * 1e9:.0f} to {end * 1e9:.0f} ns: {error:+.2f} ppm", flush=True)

    total = sum(cpu for _, _, cpu in runs)
    loop_cpu = sum(cpu for name, _, cpu in runs if name.startswith("loop"))
    print(f"CPU minutes: bias settling {sum(cpu for name, _, cpu in runs if name.startswith('bias')) / 60:.1f}, "
          f"ring {sum(cpu for name, _, cpu in runs if name.startswith('ring')) / 60:.1f}, "
          f"alignment {sum(cpu for name, _, cpu in runs if name.startswith('align')) / 60:.1f}, "
          f"balance {sum(cpu for name, _, cpu in runs if name.startswith('balance')) / 60:.1f}, "
          f"closed loop {loop_cpu / 60:.1f} ({loop_cpu / 60 / (stop * 1e6):.0f} per simulated us), "
          f"step {sum(cpu for name, _, cpu in runs if name.startswith('step')) / 60:.1f}, "
          f"all {total / 60:.1f}", flush=True)
    if corner == "tt" and Path(env["SIGNOFF_DIR"]).name == "tt":
        plot(data, clock_edges, reference_edges, windows, errors, PLOT, corner, period)
        print(f"wrote {PLOT}", flush=True)
    print(f"freq_error_ppm = {abs(signals.worst(errors)):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, signals.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
