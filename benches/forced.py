#!/usr/bin/env python3
# Forced levels on vx

import os
import re
import string
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import forced, mismatch, signals, spice  # noqa: E402

KITCELLS = ROOT / "build" / "netlist" / "kitcells.spice"
CELLS = ("bias", "pfd", "pump", "lpf")

PERIOD = 4e-9
EDGE = 20e-12
REFERENCE_DELAY = 0.5e-9
DIVIDER_DELAY = 2.5e-9
TRIM = 3
I_CPM = 40e-6
R1 = 3e3
TEST_LEVEL = 0.40

# The bias leaf's switched-capacitor reference settles from its operating
# point in some hundred nanoseconds at tt and in about 1.6 us at ss, so it
# runs alone first, in chunks of whole reference periods until icp holds
# still, and the decks start from its end state.  Its pump output drives a
# copy of the pump's input diode there, so that icp starts where the pump
# holds it.
BIAS_CHUNK = 150 * PERIOD
BIAS_CHUNKS = 4
BIAS_DRIFT = 10e-6
BIAS_LOADS = {"ilim": 0.35, "iring": 0.35}

# Each segment runs from its own operating point with the logic's codes
# held, so that no run waits for the buffer to slew between levels, and
# starts the bias leaf on its steady state.  It is measured over its last
# WINDOW, a whole number of reference periods.
SEGMENTS = (("lo", 0b00, 0), ("hi", 0b10, 0), ("mid", 0b01, 0), ("sink", 0b01, 1))
LEVEL_NODES = {"lo": "v(vlo)", "mid": "v(vmid)", "hi": "v(vhi)", "sink": "v(vmid)"}
RUN = 25 * PERIOD
WINDOW = 10 * PERIOD
SETTLED = 0.1e-3

# The reference pad stopped the bias runs with a time step too small at a
# largest step of 200 ps, so those runs keep gear and 100 ps. At ss and
# -40 C the forced decks found only a NaN operating point without rshunt,
# and then stopped on the pad again until chgtol came down to 1e-16.
BIAS_OPTIONS = "method=gear chgtol=1e-16 rshunt=1e10"
BIAS_STEP = 100e-12
OPTIONS = "method=trap chgtol=1e-16 rshunt=1e10"
MAX_STEP = 200e-12

BIAS_DECK = """\
* sinter-tile bias settling for the forced levels
.include ${header}
.include ${netlist}

vsupply vdd 0 {vdd}
${reference}
${bias}
${loads}
${start}
.options ${options}

.control
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata ${name}.dat ${nodes}
.endc
.end
"""

FORCED_DECK = """\
* sinter-tile forced levels on vx
.include ${header}
.include ${netlist}
.include ${kitcells}

vsupply vdd 0 {vdd}
${reference}

* divider input through a kit buffer, detector held off through its enable
vdivider divider_source 0 pulse(0 {vdd} ${divider_delay} ${edge} ${edge} ${half} ${period})
xbuffer_divider divider_source vdd 0 fdiv BUFx2_ASAP7_75t_L
cdivider fdiv 0 3f
venable enable_source 0 0
xbuffer_enable enable_source vdd 0 pfd_en BUFx2_ASAP7_75t_L

* logic outputs through kit buffers
${logic}

* static codes: trim 3, auxiliary pump off
${codes}

* test input through a source impedance
vtest_source test_source 0 ${test_level}
rtest test_source vtest 1k

${bias}
${loads}
${pfd}
${pump}
${lpf}
${bias_start}
.options ${options}

.control
tran 1p ${stop} 0 ${max_step}
set wr_singlescale
set wr_vecnames
wrdata ${name}.dat ${nodes}
.endc
.end
"""

LEAF_DECK = """\
* sinter-tile filter leaf, operating point and hold
.include ${header}
.include ${netlist}
.include ${kitcells}

vsupply vdd 0 {vdd}
vsupply_lpf vdd_lpf 0 {vdd}

* reference held low, so the bias leaf gives its static current
vreference ref_source 0 0
rreference ref_source ref 50
creference ref 0 10f
${bias}
${loads}

${logic}
vtest_source test_source 0 ${test_level}
rtest test_source vtest 1k
${lpf}
.options ${options}

.control
op
echo "op_vx = $$&v(vx)"
echo "op_vc = $$&v(vc)"
echo "op_vctrl = $$&v(vctrl)"
echo "op_level = $$&v(${level})"
echo "op_lpf_current = $$&i(vsupply_lpf)"
tran 0.1n ${stop} 0 1n
meas tran end_vx find v(vx) at=${stop}
meas tran end_level find v(${level}) at=${stop}
.endc
.end
"""
LEAF_CASES = (("lo", 0b00, 1), ("mid", 0b01, 1), ("hi", 0b10, 1), ("test", 0b11, 1), ("off", 0b01, 0))
LEAF_STOP = 200e-9

# Mismatch seeds. This is a short fixed-seed run, not a yield estimate.
# sink_error_mv is vx against V_mid while the buffer sinks I_CPM, not the
# move of vx from idle to sinking, so the buffer's own offset counts in
# full against it. Every transistor of the detector, pump and filter leaves
# takes its own threshold draw. The bias leaf stays without draws, so that
# every seed starts from the one settled bias state; its draws would move
# V_lo, V_mid and V_hi, against which vx is measured in the same run.
# Each seed runs the sink segment alone. The offset moves vx alike at every
# level, and forced_level keeps more than five offset sigmas of margin at
# every corner, while forced_sink keeps about two, so the CPU goes to the
# seeds of the sink run, two of them at about 0.3 CPU minutes each. Two
# seeds show a sink error whose margin is under one offset sigma with a
# chance of 1 - 0.84^2 = 29% on each side. No seed count that CI can afford
# shows three sigmas, so the seeds' spread is printed to be read against
# the margin.
SEEDS = (1, 2)
SEED_CELLS = ("pfd", "pump", "lpf")
SEED_SEGMENTS = ("sink",)


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}; run this bench through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    if not KITCELLS.is_file():
        raise BenchError(f"{KITCELLS} is missing: run make netlist first")
    env = {name: os.environ[name] for name in names}
    env["rscale"] = float(os.environ.get("SIGNOFF_RSCALE", "nan"))
    if not env["rscale"] > 0:
        raise BenchError("SIGNOFF_RSCALE is not set")
    return env


# Leaves and their ports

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


def ports(text):
    """Port names of a leaf, in order, from its .subckt line and continuations."""
    lines = text.split("\n")
    words = lines[0].split()
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return [word for word in words[2:] if "=" not in word]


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


def instance(name, cell, text, nets):
    """An instance line that connects every port of the leaf by name."""
    order = ports(text)
    unknown = [port for port in order if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports the bench does not drive: {', '.join(unknown)}")
    return f"x{name} " + " ".join(nets[port] for port in order) + f" {cell}"


# Decks

def reference():
    return (f"vreference ref_source 0 pulse(0 {{vdd}} {REFERENCE_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} "
            f"{PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})\n"
            "rreference ref_source ref 50\n"
            "creference ref 0 10f")


def bias_instance(texts):
    return instance("bias", "bias", texts["bias"],
                    {"ref": "ref", "en": "vdd", "icp": "icp", "ilim": "ilim", "iring": "iring",
                     "vmid": "vmid", "vlo": "vlo", "vhi": "vhi", "vdd": "vdd", "vss": "0"})


def logic_sources(code, cal=None, force=1):
    """force_en, sel0, sel1 and cal held as the logic drives them, each through a kit buffer."""
    levels = {"force_en": force, "sel0": code & 1, "sel1": code >> 1 & 1}
    if cal is not None:
        levels["cal"] = cal
    lines = []
    for net, level in levels.items():
        lines.append(f"v{net}_source {net}_source 0 {'{vdd}' if level else 0}")
        lines.append(f"xbuffer_{net} {net}_source vdd 0 {net} BUFx2_ASAP7_75t_L")
    return "\n".join(lines)


def pump_input(texts):
    """The pump's diode on its ibias input, as a load on icp."""
    for line in texts["pump"].split("\n"):
        words = line.split()
        if words and words[0][0] in "Nn" and words[1:3] == ["ibias", "ibias"] and words[3] == "vss":
            return " ".join(["Nload_icp", "icp", "icp", "0", "0" if words[4] == "vss" else words[4]] + words[5:])
    raise BenchError("the pump leaf has no diode on ibias to copy as the load of icp")


def settled_bias(env, texts, runs):
    """.ic lines that start the bias leaf and icp on the leaf's own steady state."""
    nets = internal_nets(texts["bias"])
    nodes = [f"v(xbias.{net})" for net in nets] + ["v(icp)"]
    start = ""
    for chunk in range(1, BIAS_CHUNKS + 1):
        name = f"bias{chunk}"
        values = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "reference": reference(),
                  "bias": bias_instance(texts),
                  "loads": "\n".join([pump_input(texts)] + [f"vload_{port} {port} 0 {level}"
                                                              for port, level in BIAS_LOADS.items()]),
                  "start": start, "options": BIAS_OPTIONS, "stop": f"{BIAS_CHUNK:.6e}",
                  "max_step": f"{BIAS_STEP:.3e}", "nodes": " ".join(nodes), "name": name}
        data = simulate(env, name, string.Template(BIAS_DECK).substitute(values), BIAS_CHUNK, nodes, runs)
        start = "\n".join(f".ic {node}={data[node][-1]:.6f}" for node in nodes)

        # Stop once icp moves less than BIAS_DRIFT over the last ten periods
        last, earlier = (forced.window_mean(data["time"], data["v(icp)"], BIAS_CHUNK - (count + 10) * PERIOD,
                                            BIAS_CHUNK - count * PERIOD) for count in (0, 10))
        print(f"    icp at {last * 1e3:.3f} mV, moved {(last - earlier) * 1e6:+.1f} uV over the last 10 periods",
              flush=True)
        if abs(last - earlier) < BIAS_DRIFT:
            return start
    raise BenchError(f"the bias leaf has not settled in {BIAS_CHUNKS} runs of {BIAS_CHUNK * 1e9:.0f} ns")


def forced_deck(env, texts, bias_start, name, code, cal, nodes):
    codes = {f"trim{bit}": TRIM >> bit & 1 for bit in range(3)}
    codes["aux_en"] = 0
    values = {
        "header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "kitcells": KITCELLS,
        "reference": reference(), "divider_delay": f"{DIVIDER_DELAY:.4e}", "edge": f"{EDGE:.4e}",
        "half": f"{PERIOD / 2 - EDGE:.4e}", "period": f"{PERIOD:.4e}",
        "logic": logic_sources(code, cal),
        "codes": "\n".join(f"vcode_{net} {net} 0 {'{vdd}' if level else 0}" for net, level in codes.items()),
        "test_level": f"{TEST_LEVEL}",
        "bias": bias_instance(texts),
        "loads": "\n".join(f"vload_{port} {port} 0 {level}" for port, level in BIAS_LOADS.items()),
        "pfd": instance("pfd", "pfd", texts["pfd"],
                        {"ref": "ref", "fdiv": "fdiv", "en": "pfd_en", "up": "up", "upb": "upb",
                         "dn": "dn", "dnb": "dnb", "vdd": "vdd", "vss": "0"}),
        "pump": instance("pump", "pump", texts["pump"],
                         {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "aux_en": "aux_en",
                          "cal": "cal", "trim0": "trim0", "trim1": "trim1", "trim2": "trim2",
                          "ibias": "icp", "vc": "vc", "vx": "vx", "vdd": "vdd", "vss": "0"}),
        "lpf": instance("lpf", "lpf", texts["lpf"],
                        {"vc": "vc", "vx": "vx", "vctrl": "vctrl", "force_en": "force_en",
                         "sel0": "sel0", "sel1": "sel1", "vhi": "vhi", "vmid": "vmid", "vlo": "vlo",
                         "vtest": "vtest", "ibias": "icp", "vdd": "vdd", "vss": "0"}),
        "bias_start": bias_start, "options": OPTIONS, "stop": f"{RUN:.6e}",
        "max_step": f"{MAX_STEP:.3e}", "nodes": " ".join(nodes), "name": name}
    return string.Template(FORCED_DECK).substitute(values)


def simulate(env, name, text, stop, nodes, runs):
    """Run a deck in its own folder; a failed run fails the bench."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    _, cpu = spice.run(text, folder, name)
    runs.append((name, cpu))
    data = spice.read_wrdata(folder / f"{name}.dat", nodes)
    spice.check_end(data["time"], stop, folder / f"{name}.sp")
    print(f"  {name}: {stop * 1e9:.0f} ns simulated, {cpu / 60:.2f} CPU minutes", flush=True)
    return data


def leaf_check(env, texts):
    """The filter leaf with the bias leaf alone: operating point at each forced level, and idle.

    With force_en high the operating point must be the state that the leaf
    holds, so vx at the end of a transient from it is compared with it.
    With force_en low the operating point must converge with the buffer
    drawing nothing."""
    runs = []
    for name, code, force in LEAF_CASES:
        level = {"lo": "vlo", "mid": "vmid", "hi": "vhi", "test": "vtest", "off": "vmid"}[name]
        values = {
            "header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "kitcells": KITCELLS,
            "bias": bias_instance(texts),
            "loads": "\n".join([pump_input(texts)] + [f"vload_{port} {port} 0 {level}"
                                                        for port, level in BIAS_LOADS.items()]),
            "logic": logic_sources(code, force=force),
            "test_level": f"{TEST_LEVEL}",
            "lpf": instance("lpf", "lpf", texts["lpf"],
                            {"vc": "vc", "vx": "vx", "vctrl": "vctrl", "force_en": "force_en",
                             "sel0": "sel0", "sel1": "sel1", "vhi": "vhi", "vmid": "vmid", "vlo": "vlo",
                             "vtest": "vtest", "ibias": "icp", "vdd": "vdd_lpf", "vss": "0"}),
            "options": BIAS_OPTIONS, "level": level, "stop": f"{LEAF_STOP:.4e}"}
        folder = Path(env["SIGNOFF_DIR"]) / f"leaf_{name}"
        log, cpu = spice.run(string.Template(LEAF_DECK).substitute(values), folder, f"leaf_{name}")
        runs.append(cpu)
        found = {key: float(value) for key, value in
                 re.findall(r"(?m)^(op_\w+|end_\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
        missing = [key for key in ("op_vx", "op_vc", "op_vctrl", "op_level", "op_lpf_current", "end_vx",
                                   "end_level") if key not in found]
        if missing:
            raise BenchError(f"leaf_{name}: no {', '.join(missing)} in the log")
        if force:
            print(f"  force_en high, select {code:02b}: op vx {found['op_vx'] * 1e3:.3f} mV against "
                  f"{level} {found['op_level'] * 1e3:.3f} mV ({(found['op_vx'] - found['op_level']) * 1e3:+.3f} mV), "
                  f"vc {found['op_vc'] * 1e3:.3f}, vctrl {found['op_vctrl'] * 1e3:.3f} mV; after "
                  f"{LEAF_STOP * 1e9:.0f} ns vx moved {(found['end_vx'] - found['op_vx']) * 1e6:+.1f} uV; "
                  f"buffer {-found['op_lpf_current'] * 1e6:.1f} uA", flush=True)
        else:
            print(f"  force_en low: op converged, vx {found['op_vx'] * 1e3:.3f}, vc {found['op_vc'] * 1e3:.3f}, "
                  f"vctrl {found['op_vctrl'] * 1e3:.3f} mV (no DC path, set by leakage); "
                  f"leaf draws {-found['op_lpf_current'] * 1e9:.2f} nA", flush=True)
    print(f"CPU minutes: {sum(runs) / 60:.2f}", flush=True)


# Mismatch seeds

def seed_netlist(texts, seed, path, cells=SEED_CELLS):
    """The four leaves in one file, those in cells with the seed's draws."""
    unknown = [cell for cell in cells if cell not in texts]
    if unknown:
        raise BenchError(f"no leaf {', '.join(unknown)} to draw")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(mismatch.apply(texts[cell], seed) if cell in cells else texts[cell]
                               for cell in CELLS) + "\n")
    return path


def segment_errors(data, segments, window=(RUN - WINDOW, RUN)):
    """vx less its level over the window of each segment run, in mV, refused unless settled."""
    errors = {}
    for segment in segments:
        if segment not in data:
            raise signals.MeasureError(f"no run of segment {segment}")
        values = data[segment]
        nodes = ("v(vx)", LEVEL_NODES[segment])
        absent = [node for node in ("time",) + nodes if node not in values]
        if absent:
            raise signals.MeasureError(f"{segment}: no vector {', '.join(absent)}")
        vx, level = (forced.window_mean(values["time"], values[node], *window, SETTLED) for node in nodes)
        errors[segment] = (vx - level) * 1e3
    return errors


def seed_figures(errors):
    """sink_error_mv of one seed from its errors in mV."""
    if "sink" not in errors:
        raise signals.MeasureError(f"a seed needs the sink run, not {sorted(errors)}")
    if not np.isfinite(errors["sink"]):
        raise signals.MeasureError(f"a seed's sink error is not finite: {errors['sink']}")
    return {"sink_error_mv": abs(errors["sink"])}


def level_estimate(level_errors, nominal_sink, seed_sinks):
    """Largest level error with a seed's offset added, in mV, taking a seed's offset as its move of the sink error."""
    if not level_errors or not seed_sinks:
        raise signals.MeasureError("the estimate needs level errors and seeds")
    offsets = [sink - nominal_sink for sink in seed_sinks]
    return max(abs(error + offset) for error in level_errors for offset in offsets)


def measure_seeds(env, texts, bias_start, seeds, nodes, runs):
    """Each seed's segments from the settled bias state, two runs at a time; a failed run stops the bench."""
    folder = Path(env["SIGNOFF_DIR"])
    settings = {name: (code, cal) for name, code, cal in SEGMENTS}
    jobs = []
    for seed in seeds:
        seed_env = dict(env, SIGNOFF_NETLIST=str(seed_netlist(texts, seed, folder / f"seed{seed}" / "cells.spice")),
                        SIGNOFF_DIR=str(folder / f"seed{seed}"))
        for segment in SEED_SEGMENTS:
            code, cal = settings[segment]
            name = f"s{seed}_{segment}"
            jobs.append((seed, segment, seed_env, name, forced_deck(seed_env, texts, bias_start, name, code, cal, nodes)))
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        futures = [(seed, segment, pool.submit(simulate, seed_env, name, deck, RUN, nodes, runs))
                   for seed, segment, seed_env, name, deck in jobs]
        wait([future for _, _, future in futures], return_when=FIRST_EXCEPTION)
        data = {}
        for seed, segment, future in futures:
            data.setdefault(seed, {})[segment] = future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return {seed: segment_errors(data[seed], SEED_SEGMENTS) for seed in seeds}


def main():
    env = environment()
    if sys.argv[1:] == ["--leaf"]:
        print(f"filter leaf alone: corner {env['SIGNOFF_CORNER']}, vdd {env['SIGNOFF_VDD']} V, "
              f"{os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
        leaf_check(env, leaves(env["SIGNOFF_NETLIST"]))
        return
    print(f"forced-level bench: corner {env['SIGNOFF_CORNER']}, vdd {env['SIGNOFF_VDD']} V, trim {TRIM}, "
          f"auxiliary pump off, detector held off", flush=True)
    texts = leaves(env["SIGNOFF_NETLIST"])
    runs = []

    print("bias leaf alone onto its switching steady state", flush=True)
    bias_start = settled_bias(env, texts, runs)

    print("forced runs, two at a time: V_lo, V_hi, V_mid, and V_mid with the main up source on", flush=True)
    nodes = ["v(vx)", "v(vc)", "v(vctrl)", "v(vlo)", "v(vmid)", "v(vhi)", "v(icp)"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, env, name,
                                     forced_deck(env, texts, bias_start, name, code, cal, nodes),
                                     RUN, nodes, runs)
                   for name, code, cal in SEGMENTS}
        data = {name: future.result() for name, future in futures.items()}
    spans = {name: (RUN - WINDOW, RUN) for name, _, _ in SEGMENTS}
    means = forced.segment_means(data, spans, LEVEL_NODES, SETTLED)
    result = forced.figures(means)

    for name, code, cal in SEGMENTS:
        values = means[name]
        print(f"  {name} (select {code:02b}, cal {'high' if cal else 'low'}): vx {values['vx'] * 1e3:.3f} mV "
              f"against {LEVEL_NODES[name][2:-1]} {values['level'] * 1e3:.3f} mV, error "
              f"{result['errors_mv'][name]:+.3f} mV; vc {values['vc'] * 1e3:.3f} mV", flush=True)
    nominal = I_CPM * R1 * env["rscale"] * 1e3
    print(f"step of vc with cal: {result['step_mv']:.2f} mV, nominal {nominal:.2f} mV "
          f"(40 uA x 3 kOhm x rscale {env['rscale']:g})", flush=True)
    print(f"vx moves by {(means['sink']['vx'] - means['mid']['vx']) * 1e3:+.3f} mV from idle to sinking at V_mid",
          flush=True)

    # Run the mismatch seeds
    print(f"mismatch: seeds {', '.join(map(str, SEEDS))}, draws in {', '.join(SEED_CELLS)}, segment "
          f"{', '.join(SEED_SEGMENTS)}; a short fixed-seed run, not a yield estimate", flush=True)
    errors = measure_seeds(env, texts, bias_start, SEEDS, nodes, runs)
    seeds = {seed: seed_figures(values) for seed, values in errors.items()}
    for seed, values in errors.items():
        print(f"  seed {seed}: " + ", ".join(f"{segment} error {value:+.3f} mV" for segment, value in values.items()),
              flush=True)
    moves = [values["sink"] - result["errors_mv"]["sink"] for values in errors.values()]
    spread = f", standard deviation {np.std(moves, ddof=1):.3f} mV" if len(moves) > 1 else ""
    print(f"sink error moved by the seeds: {min(moves):+.3f} to {max(moves):+.3f} mV{spread}", flush=True)
    estimate = level_estimate([result["errors_mv"][name] for name in forced.LEVELS], result["errors_mv"]["sink"],
                              [values["sink"] for values in errors.values()])
    print(f"level_error_mv takes no seeds; each level with each seed's move of the sink error added reaches "
          f"{estimate:.3f} mV at most (an estimate)", flush=True)
    worst = mismatch.worst_of_seeds({"sink_error_mv": result["sink_error_mv"]}, seeds, {"sink_error_mv": "max"})
    value, seed = worst["sink_error_mv"]

    total = sum(cpu for _, cpu in runs)
    print("CPU minutes: " + ", ".join(f"{name} {cpu / 60:.2f}" for name, cpu in runs)
          + f"; total {total / 60:.2f}", flush=True)
    print(f"level_error_mv: no mismatch {result['level_error_mv']:.3f} at {result['worst_level']}, no seeds")
    print(f"sink_error_mv: no mismatch {result['sink_error_mv']:.3f}, worst {value:.3f} from "
          f"{'the no-mismatch run' if seed is None else f'seed {seed}'}")
    print(f"level_error_mv = {result['level_error_mv']:.3f}")
    print(f"sink_error_mv = {value:.3f}")
    print(f"step_mv = {result['step_mv']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, signals.MeasureError, mismatch.MismatchError) as error:
        print(f"forced-level bench failed: {error}", file=sys.stderr)
        sys.exit(1)
