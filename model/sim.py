# Real-number model runner

import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
RTL = ROOT / "rtl"
TOP = "pll_bench"

FRAC_STEPS = 1 << 16
BANDS = 8
TRIM_STEP = 1.116


class ModelError(RuntimeError):
    """A model run that failed; output holds what was parsed of it, if anything."""

    def __init__(self, message, output=None):
        super().__init__(message)
        self.output = output


class ModelAssertion(ModelError):
    """A run that finished with a failed assertion."""


# Parameters

def nominal_params(corner="tt", vdd=0.7, f_ref=250e6):
    """Mismatch-free parameters from the plan's first-cut values."""
    grid = [0.0, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6, vdd]
    divider_fmax = 7.0e9
    limit = 0.9 * divider_fmax
    bottom = 1.9e9
    table = []
    for band in range(BANDS):
        centre = bottom * 1.155 ** band
        row = []
        for v in grid:
            if v < 0.2:
                value = centre * 0.85 * (0.5 + 2.5 * v)
            elif v <= 0.6:
                value = centre * (1.0 + (v - 0.35))
            else:
                value = centre * 1.25 * (1.0 + 0.2 * (v - 0.6))
            row.append(min(value, limit))
        table.append(row)
    pump_grid = [0.1, 0.2, 0.35, 0.5, 0.6]
    return {
        "corner": corner,
        "vdd": vdd,
        "f_ref": f_ref,
        "ring": {"vc": grid, "f": table},
        "divider_fmax": divider_fmax,
        "pump": {
            "vc": pump_grid,
            "main_up": [40e-6] * len(pump_grid),
            "main_dn": [40e-6] * len(pump_grid),
            "aux_up": [30e-6] * len(pump_grid),
            "aux_dn": [30e-6] * len(pump_grid),
        },
        "trim_scale": [TRIM_STEP ** (code - 3) for code in range(8)],
        "filter": {"r1": 3.0e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4.0e3, "c3": 0.8e-12},
        "levels": {"lo": 0.222 * vdd / 0.7, "mid": 0.350 * vdd / 0.7, "hi": 0.483 * vdd / 0.7},
        "pfd_reset_s": 60e-12,
    }


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"params: {name} must be a positive number, not {value!r}")
    return value


def _rising(values, name):
    values = [float(v) for v in values]
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"params: {name} must hold two or more rising values")
    return values


def params_lines(params):
    """The parameter file of the model, one 'key row column value' a line."""
    try:
        lines = []

        def put(key, value, row=0, column=0):
            lines.append(f"{key} {row} {column} {float(value):.12e}")

        for key in ("f_ref", "vdd", "divider_fmax", "pfd_reset_s"):
            put(key, _positive(params[key], key))
        for key in ("r1", "c1", "c2", "r2", "c3"):
            put(f"filter_{key}", _positive(params["filter"][key], f"filter {key}"))
        for key in ("lo", "mid", "hi"):
            put(f"level_{key}", _positive(params["levels"][key], f"level {key}"))
        scale = params["trim_scale"]
        if len(scale) != 8:
            raise ModelError("params: trim_scale needs eight codes")
        for code, value in enumerate(scale):
            put("trim_scale", _positive(value, f"trim_scale[{code}]"), 0, code)

        grid = _rising(params["ring"]["vc"], "ring vc")
        table = params["ring"]["f"]
        if len(table) != BANDS:
            raise ModelError(f"params: ring f needs {BANDS} bands, not {len(table)}")
        for column, v in enumerate(grid):
            put("ring_vc", v, 0, column)
        for band, row in enumerate(table):
            if len(row) != len(grid):
                raise ModelError(f"params: ring band {band} has {len(row)} points for {len(grid)} voltages")
            for column, value in enumerate(row):
                put("ring_f", _positive(value, f"ring band {band}"), band, column)

        pump = params["pump"]
        grid = _rising(pump["vc"], "pump vc")
        for column, v in enumerate(grid):
            put("pump_vc", v, 0, column)
        for key in ("main_up", "main_dn", "aux_up", "aux_dn"):
            if len(pump[key]) != len(grid):
                raise ModelError(f"params: pump {key} has {len(pump[key])} points for {len(grid)} voltages")
            for column, value in enumerate(pump[key]):
                put(f"pump_{key}", _positive(value, f"pump {key} (a magnitude)"), 0, column)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"params: missing or malformed entry ({error!r})") from None
    return lines


# Compilation, once per folder

def sources():
    files = sorted(MODEL.glob("*.sv")) + sorted(RTL.glob("*.sv"))
    if not any(path.name == "sinter_ctrl.sv" for path in files):
        raise ModelError(f"no sinter_ctrl.sv in {RTL}")
    return files


def compile_model(folder, files=None):
    """Compile the model around the RTL into folder, unless it holds this build already."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = list(files) if files is not None else sources()
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path).encode())
        digest.update(Path(path).read_bytes())
    stamp = folder / "model.sha256"
    image = folder / "model.vvp"
    if image.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
        return image
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + [str(p) for p in files],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    stamp.write_text(digest.hexdigest())
    return image


# Output of a run

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
WORD = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
KINDS = {"flag", "state", "count", "edge", "half", "div", "read", "until", "mark", "assert", "failure", "done"}


def _value(text):
    if NUMBER.match(text):
        number = float(text)
        return int(number) if re.match(r"^[-+]?\d+$", text) else number
    if re.match(r"^[01xzXZ]+$", text):
        return text.lower()
    if WORD.match(text):
        return text
    raise ValueError(text)


def parse(text):
    """Records of a model run by kind; any other line fails."""
    output = {kind: [] for kind in KINDS}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        kind = words[0]
        if kind not in KINDS:
            raise ModelError(f"unparsed line {number}: {line!r}")
        record = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if not equals or not WORD.match(key):
                raise ModelError(f"unparsed line {number}: {line!r}")
            try:
                record[key] = _value(value)
            except ValueError:
                raise ModelError(f"unparsed value in line {number}: {line!r}") from None
        output[kind].append(record)
    if len(output["done"]) != 1:
        raise ModelError("the run did not finish (no done line)", output)
    return output


def check_assertions(output):
    """Fail on any assertion that failed, and on a missing assertion report."""
    names = {record.get("name") for record in output["assert"]}
    expected = {"ring_fmax", "divider_period", "flag_glitch", "vc_window", "unknown_value", "divider_timing"}
    if names != expected:
        raise ModelError(f"assertion report incomplete: {sorted(names)}", output)
    # The ring, the divider and the controls run in every run past start-up
    if output["done"][0]["time"] > 1e-6:
        idle = [record["name"] for record in output["assert"]
                if record["name"] in ("ring_fmax", "divider_period", "unknown_value", "divider_timing")
                and record["checked"] == 0]
        if idle:
            raise ModelError(f"assertions never evaluated: {', '.join(idle)}", output)
    bad = [record for record in output["assert"] if record["failed"] != 0]
    if bad:
        counts = ", ".join(f"{record['name']} {record['failed']} of {record['checked']}" for record in bad)
        first = output["failure"][0] if output["failure"] else {}
        detail = " ".join(f"{key}={value}" for key, value in first.items() if key != "name")
        raise ModelAssertion(f"assertions failed: {counts}; first: {first.get('name')} {detail}", output)


def run_script(params, lines, folder, name="run", files=None):
    """Run one scenario script in folder and return its parsed output.

    The output carries cpu_s, the CPU seconds of the simulator."""
    folder = Path(folder)
    image = compile_model(folder, files)
    params_path = folder / f"{name}.params"
    script_path = folder / f"{name}.scenario"
    log_path = folder / f"{name}.log"
    params_path.write_text("\n".join(params_lines(params)) + "\n")
    script_path.write_text("\n".join(lines) + "\n")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image), f"+params={params_path.name}",
                                    f"+scenario={script_path.name}"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log_path.read_text()
    if code != 0:
        raise ModelError(f"{name}: vvp exited {code}:\n{text[-2000:]}")
    output = parse(text)
    output["cpu_s"] = usage.ru_utime + usage.ru_stime
    check_assertions(output)
    return output


# Scenarios

def ratio_word(ratio):
    """Register word of a ratio: integer part in bits 20 to 16, fraction below."""
    whole = int(math.floor(ratio))
    fraction = int(round((ratio - whole) * FRAC_STEPS))
    if fraction == FRAC_STEPS:
        whole, fraction = whole + 1, 0
    return (whole << 16) | fraction


def codes_word(band, trim, aux_delay=0):
    return (aux_delay << 8) | (trim << 4) | band


def locked_voltage(params, band, frequency):
    """vctrl at which a band runs at frequency, from its table."""
    grid = np.asarray(params["ring"]["vc"], dtype=float)
    table = np.asarray(params["ring"]["f"][band], dtype=float)
    return float(np.interp(frequency, table, grid))


def flag_changes(output, name):
    return [(record["time"], record["value"]) for record in output["flag"] if record["name"] == name]


def flag_at(output, name, time):
    """Value of a flag at a time, from its reported changes."""
    value = None
    for when, level in flag_changes(output, name):
        if when <= time:
            value = level
    return value


def until_result(output, index=-1):
    return output["until"][index]


def trace_arrays(output, since=0.0):
    edges = [record for record in output["edge"] if record["time"] >= since]
    return {key: np.array([record[key] for record in edges], dtype=float)
            for key in ("time", "phase", "vc", "vx", "vctrl")}


WINDOW_CYCLES = 64


def window_errors(trace, target_hz, cycles=WINDOW_CYCLES):
    """Frequency error in ppm of sliding windows of reference cycles, at each window centre.

    Each window's frequency is the least-squares slope of the ring phase over
    its reference edges, which the modulator's phase wander moves by about
    10 ppm at 64 cycles, against 200 ppm for a first-to-last difference."""
    time, phase = np.asarray(trace["time"], dtype=float), np.asarray(trace["phase"], dtype=float)
    if len(time) <= cycles:
        raise ModelError(f"a trace of {len(time)} reference edges is too short for {cycles}-cycle windows")
    times = np.lib.stride_tricks.sliding_window_view(time, cycles + 1)
    phases = np.lib.stride_tricks.sliding_window_view(phase, cycles + 1)
    x = times - times.mean(axis=1, keepdims=True)
    y = phases - phases.mean(axis=1, keepdims=True)
    frequency = (x * y).sum(axis=1) / (x * x).sum(axis=1)
    centre = times.mean(axis=1)
    return centre, (frequency / target_hz - 1.0) * 1e6


def settling(centre, error_ppm, start, limit_ppm=100.0):
    """Time from start until every later window is within the limit, or None."""
    outside = np.nonzero(np.abs(error_ppm) > limit_ppm)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(centre) - 1:
        return None
    return float(centre[last + 1] - start)


def _calibration_lines(ratio, aux_delay=0, timeout_s=400e-6):
    return [f"write 1 {ratio_word(ratio)}",
            f"write 3 {aux_delay}",
            "write 0 3",
            "until cal_busy 1 1e-6",
            f"until cal_busy 0 {timeout_s:.6e}",
            "read 2"]


def _calibration_result(output, read_index=-1):
    codes = output["read"][read_index]["data"]
    states = output["state"]
    return {
        "band": codes & 7,
        "trim": (codes >> 4) & 7,
        "aux_delay": states[-1]["aux_delay"] if states else None,
        "cal_done": flag_at(output, "cal_done", math.inf) == 1,
        "cal_failed": flag_at(output, "cal_failed", math.inf) == 1,
        "pfd_en": states[-1]["pfd_en"] if states else None,
        "counts": [dict(record) for record in output["count"]],
    }


def calibrate(params, scenario, folder, name="calibrate"):
    ratio = float(scenario["ratio"])
    lines = ["reset 4"] + _calibration_lines(ratio, scenario.get("aux_delay", 0)) + ["run 1e-7"]
    output = run_script(params, lines, folder, name)
    result = _calibration_result(output)
    result.update(cal_time_s=until_result(output)["time"], cpu_s=output["cpu_s"], output=output)
    return result


def lock(params, scenario, folder, name="lock"):
    """Calibrate from reset, wait for lock and hold it."""
    ratio = float(scenario["ratio"])
    hold = float(scenario.get("hold_s", 10e-6))
    lines = (["reset 4"] + _calibration_lines(ratio, scenario.get("aux_delay", 0))
             + [f"until lock 1 {float(scenario.get('lock_timeout_s', 20e-6)):.6e}",
                "mark locked", "trace on", f"run {hold:.6e}", "read 4"])
    output = run_script(params, lines, folder, name)
    result = _calibration_result(output, 0)
    start = output["until"][0]["time"]
    locked = output["until"][-1]["reached"] == 1
    lock_time = output["until"][-1]["time"]
    trace = trace_arrays(output)
    target = ratio_word(ratio) / FRAC_STEPS * float(params["f_ref"])
    slope = np.polyfit(trace["time"] - trace["time"][0], trace["phase"], 1)[0]
    centre, error = window_errors(trace, target)
    result.update(
        locked=locked,
        lock_time_s=lock_time - start if locked else None,
        lock_held=locked and all(value == 1 for when, value in flag_changes(output, "lock") if when > lock_time),
        loss_of_lock=any(value == 1 for _, value in flag_changes(output, "loss_of_lock")),
        freq_error_ppm=float((slope / target - 1.0) * 1e6),
        window_error_ppm=float(np.max(np.abs(error))),
        status=output["read"][-1]["data"],
        cpu_s=output["cpu_s"],
        output=output)
    return result


def _entry_lines(entry, address_ratio):
    return [f"write {address_ratio} {ratio_word(float(entry['ratio']))}",
            f"write {address_ratio + 1} {codes_word(entry['band'], entry['trim'], entry.get('aux_delay', 0))}"]


def manual_lock_lines(params, entry, settle_s):
    """Close the loop with the entry's own codes, from vctrl preset near its lock."""
    ratio = float(entry["ratio"])
    voltage = locked_voltage(params, entry["band"], ratio * float(params["f_ref"]))
    return ["reset 4",
            f"write 1 {ratio_word(ratio)}",
            f"write 2 {codes_word(entry['band'], entry['trim'])}",
            f"write 3 {entry.get('aux_delay', 0)}",
            f"preset {voltage:.6f}",
            "write 0 35",
            f"until lock 1 {settle_s:.6e}"]


def dvfs_step(params, scenario, folder, name="dvfs_step"):
    """Lock at one entry, then load the other; time to 100 ppm from the request."""
    source, destination = scenario["from"], scenario["to"]
    run_s = float(scenario.get("run_s", 4e-6))
    lines = (manual_lock_lines(params, source, float(scenario.get("settle_s", 10e-6)))
             + _entry_lines(destination, 8)
             + ["trace on", "mark request", "write 0 37", f"run {run_s:.6e}"])
    output = run_script(params, lines, folder, name)
    if output["until"][0]["reached"] != 1:
        raise ModelError(f"{name}: no lock at the first entry before the step", output)
    request = [record for record in output["mark"] if record["name"] == "request"][0]["time"]
    target = ratio_word(float(destination["ratio"])) / FRAC_STEPS * float(params["f_ref"])
    trace = trace_arrays(output, request)
    centre, error = window_errors(trace, target)
    settle = settling(centre, error, request)
    drops = [when for when, value in flag_changes(output, "lock") if when > request and value == 0]
    returns = [when for when, value in flag_changes(output, "lock") if when > request and value == 1]
    return {
        "settle_s": settle,
        "settled": settle is not None,
        "trace": {"time": centre - request, "error_ppm": error},
        "lock_dropped": bool(drops),
        "lock_return_s": (returns[-1] - request) if returns and (not drops or returns[-1] > drops[-1]) else None,
        "loss_of_lock": any(value == 1 for _, value in flag_changes(output, "loss_of_lock")),
        "cpu_s": output["cpu_s"],
        "output": output,
    }


def reference_step(params, scenario, folder, name="reference_step"):
    """Phase error and vx at each reference edge after a reference frequency step.

    The loop is locked with the given codes, then a base run and a stepped run
    go on from the same state, so their difference is the loop's own answer."""
    entry = {key: scenario[key] for key in ("ratio", "band", "trim")}
    entry["aux_delay"] = scenario.get("aux_delay", 0)
    settle = float(scenario.get("settle_s", 10e-6))
    after = float(scenario.get("hold_s", 2e-6))
    at = float(scenario.get("at_s", 40e-9))
    cycles = int(scenario.get("cycles", 20))
    step = float(scenario["step"])
    period = 1.0 / float(params["f_ref"])
    runs = {}
    for label, scale in (("base", 1.0), ("step", 1.0 + step)):
        lines = (manual_lock_lines(params, entry, settle)
                 + [f"run {after:.6e}", "trace on", "mark start", f"run {at:.6e}",
                    f"ref_scale {scale:.12g}", "mark step", f"run {(cycles + 2) * period / scale:.6e}"])
        output = run_script(params, lines, folder, f"{name}_{label}")
        if output["until"][0]["reached"] != 1:
            raise ModelError(f"{name}: no lock before the step", output)
        runs[label] = output
    result = {"cpu_s": sum(output["cpu_s"] for output in runs.values())}
    for label, output in runs.items():
        step_time = [record for record in output["mark"] if record["name"] == "step"][0]["time"]
        edges = [record for record in output["edge"] if record["time"] > step_time][:cycles]
        divider = np.array([record["time"] for record in output["div"]])
        if len(edges) < cycles or len(divider) == 0:
            raise ModelError(f"{name}: {len(edges)} reference edges after the step, {cycles} needed", output)
        times = np.array([record["time"] for record in edges])
        nearest = divider[np.abs(divider[None, :] - times[:, None]).argmin(axis=1)]
        halves = np.array([record["time"] for record in output["half"]])
        following = np.searchsorted(halves, times, side="right")
        if len(halves) == 0 or following[-1] >= len(halves) or np.any(halves[following] - times > 0.75 * period):
            raise ModelError(f"{name}: no sample half a period after every reference edge", output)
        prefix = "" if label == "step" else "base_"
        result[prefix + "time"] = times - step_time
        result[prefix + "phase_error_s"] = nearest - times
        result[prefix + "vx"] = np.array([output["half"][index]["vx"] for index in following])
        result[prefix + "vx_edge"] = np.array([record["vx"] for record in edges])
    result["delta_phase_s"] = result["phase_error_s"] - result["base_phase_error_s"]
    result["delta_vx"] = result["vx"] - result["base_vx"]
    result["output"] = runs["step"]
    return result


SCENARIOS = {
    "calibrate": calibrate,
    "lock": lock,
    "dvfs_step": dvfs_step,
    "reference_step": reference_step,
}


def run(params, scenario, folder):
    """Run one scenario of the model around the control logic and return its results.

    Every result holds cpu_s and the parsed output. The scenarios:

    | name | keys | results |
    |---|---|---|
    | calibrate | ratio, aux_delay (0 derives it) | band, trim, aux_delay, cal_done, cal_failed, counts, cal_time_s |
    | lock | ratio, hold_s, lock_timeout_s | as calibrate, and locked, lock_time_s (from start), lock_held, loss_of_lock, freq_error_ppm, window_error_ppm |
    | dvfs_step | from, to: entries of ratio, band, trim, aux_delay; run_s, settle_s | settle_s (to 100 ppm from the request, None if never), settled, trace (time from the request, error_ppm), lock_dropped, lock_return_s, loss_of_lock |
    | reference_step | ratio, band, trim, aux_delay, step (fraction), at_s, cycles, settle_s, hold_s | time, phase_error_s (divider edge less reference edge) at each of cycles reference edges from the step, vx half a period after each (vx) and at it (vx_edge), the same of a base run without the step (base_...), and delta_phase_s, delta_vx |

    An entry's aux_delay of 0 leaves the auxiliary pump to the logic's own
    delay, which is one reference cycle until a calibration has run, so a
    step that should start on the main pump alone needs the calibrated delay."""
    try:
        handler = SCENARIOS[scenario["name"]]
    except KeyError:
        raise ModelError(f"no scenario {scenario.get('name')!r}; known: {', '.join(SCENARIOS)}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return handler(params, scenario, folder)
