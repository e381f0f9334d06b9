#!/usr/bin/env python3
# Control logic bench around the synthesiser model

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sim  # noqa: E402

CASES = ROOT / "tests" / "cases"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_test.sv"

F_REF = 250e6
LOCK_TIMEOUT_S = 20e-6
LONG_HOLD_S = 100e-6
SHORT_HOLD_S = 2e-6
TRACE_S = 4e-6
RELOCK_S = 10e-6
MONITOR_CYCLES = 8
TRIM_STEP = 1.116
# Relative count step that the logic's gain calibration aims at, and the
# step of the nominal model (40 uA x 3 kOhm x 1.0 per volt)
GAIN_TARGET = 0.14
NOMINAL_STEP = 0.12

# Largest drift of the ring at fixed codes and vctrl over -40 to 125 C and
# 0.665 to 0.735 V, from the drift bench at the ss process (drift_pct 6.144,
# schematic, drift bench run of 2026-12-21 on the final ring)
HEATED_DRIFT = 0.0614

# Passive scale of each corner, and the levels as ratios of the supply
PASSIVES = {"tt": 1.0, "ss": 1.2, "ff": 0.8}
LEVEL_RATIOS = {"lo": 0.222 / 0.7, "mid": 0.350 / 0.7, "hi": 0.483 / 0.7}

# Register addresses and control words
CTRL, RATIO, CODES, AUX_DELAY, STATUS = 0, 1, 2, 3, 4
ENABLE, START, DVFS_GO, MANUAL = 1, 2, 4, 32


class BenchError(RuntimeError):
    pass


# Parameters

def read_band_table(path):
    """Corner, supply and the four frequencies of each band, in Hz."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no band table {path}")
    corner, vdd, rows = None, None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "corner" and len(words) == 2:
                corner = words[1]
            elif words[0] == "vdd" and len(words) == 2:
                vdd = float(words[1])
            elif words[0] == "band" and len(words) == 6:
                rows[int(words[1])] = [float(word) * 1e9 for word in words[2:]]
            else:
                raise ValueError(line)
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable line {line!r}") from None
    if corner not in PASSIVES or vdd is None or sorted(rows) != list(range(8)):
        raise BenchError(f"{path}: needs a known corner, vdd and bands 0 to 7")
    for band, row in rows.items():
        if any(b <= a for a, b in zip(row, row[1:])):
            raise BenchError(f"{path}: band {band} does not rise with vctrl")
    return {"corner": corner, "vdd": vdd, "bands": [rows[band] for band in range(8)]}


def table_params(table, scale=1.0, current=1.0):
    """Model parameters with a measured band table and the plan's nominal pumps and filter.

    The table holds 0.2, 0.35 and 0.5 V and vdd. A point at 0.1 V continues
    the lower slope, because calibration and a relock can take vctrl there."""
    vdd = table["vdd"]
    params = sim.nominal_params(table["corner"], vdd=vdd, f_ref=F_REF)
    grid = [0.1, 0.2, 0.35, 0.5, vdd]
    rows = []
    for low, mid, high, top in table["bands"]:
        bottom = max(low - (mid - low) * (0.1 / 0.15), 0.25 * low)
        rows.append([scale * value for value in (bottom, low, mid, high, top)])
    params["ring"] = {"vc": grid, "f": rows}
    params["divider_fmax"] = 1.15 * max(row[-1] for row in rows)
    passive = PASSIVES[table["corner"]]
    params["filter"] = {key: value * passive for key, value in params["filter"].items()}
    params["levels"] = {key: ratio * vdd for key, ratio in LEVEL_RATIOS.items()}
    for key in ("main_up", "main_dn", "aux_up", "aux_dn"):
        params["pump"][key] = [current * value for value in params["pump"][key]]
    return params


def locked_voltage(params, band, frequency):
    return sim.locked_voltage(params, band, frequency)


def gap_targets(params):
    """For each pair of bands, the target in 2.0 to 4.0 GHz that calibration locks farthest from V_mid.

    The search picks the band whose count at V_mid lies nearer the target,
    so the worst target sits at the mean of the two bands' V_mid frequencies,
    on the side whose band locks farther out."""
    mid = params["levels"]["mid"]
    targets = []
    for band in range(7):
        lower = float(np.interp(mid, params["ring"]["vc"], params["ring"]["f"][band]))
        upper = float(np.interp(mid, params["ring"]["vc"], params["ring"]["f"][band + 1]))
        switch = (lower + upper) / 2
        below, above = switch * (1 - 2e-3), switch * (1 + 2e-3)
        room_below = abs(locked_voltage(params, band, below) - mid)
        room_above = abs(locked_voltage(params, band + 1, above) - mid)
        target = below if room_below >= room_above else above
        if 2.0e9 <= target <= 4.0e9:
            targets.append((f"gap{band}{band + 1}", target))
    return targets


def ratio_of(frequency):
    """Ratio of a target, rounded to the register's fraction."""
    return sim.ratio_word(frequency / F_REF) / 65536


# Scripts

def calibration_lines(ratio, timeout_s=400e-6):
    return [f"write {RATIO} {sim.ratio_word(ratio)}",
            f"write {CTRL} {ENABLE | START}",
            "until cal_busy 1 1e-6",
            f"until cal_busy 0 {timeout_s:.6e}",
            f"read {CODES}"]


def last_state(output):
    if not output["state"]:
        raise BenchError("no control state reported")
    return output["state"][-1]


def untils(output, name, value=None):
    return [record for record in output["until"]
            if record["name"] == name and (value is None or record["value"] == value)]


def flag_times(output, name, value):
    return [time for time, level in sim.flag_changes(output, name) if level == value]


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.outcomes = []
        self.cpu_s = 0.0

    def simulate(self, params, lines, name):
        try:
            output = sim.run_script(params, lines, self.folder, name)
        except sim.ModelAssertion as error:
            self.cpu_s += error.output.get("cpu_s", 0.0) if error.output else 0.0
            raise
        self.cpu_s += output["cpu_s"]
        return output

    def case(self, name, function, *arguments, listed_miss=None):
        """Run one case and print its verdict. A listed miss that fails counts apart."""
        started = self.cpu_s
        try:
            ok, reason = function(*arguments)
        except sim.ModelAssertion as error:
            ok, reason = False, str(error)
        except (sim.ModelError, BenchError) as error:
            if isinstance(error, sim.ModelError) and "unparsed" in str(error):
                raise
            ok, reason = False, str(error)
        if ok:
            verdict = "PASS"
        elif listed_miss:
            verdict = "MISS"
            reason = f"{reason} (listed miss: {listed_miss})"
        else:
            verdict = "FAIL"
        self.outcomes.append((name, verdict, reason))
        print(f"case {name}: {verdict}, {reason} ({self.cpu_s - started:.1f} CPU-s)", flush=True)
        return ok

    # Start-up to fractional lock

    def startup(self, params, ratio, hold_s):
        output = self.simulate(params, ["reset 4"] + calibration_lines(ratio)
                               + [f"until lock 1 {LOCK_TIMEOUT_S:.6e}", "mark locked",
                                  f"run {hold_s - TRACE_S:.6e}", "trace on", f"run {TRACE_S:.6e}",
                                  "trace off", f"read {STATUS}"],
                               f"startup_{ratio:g}")
        done = sim.flag_at(output, "cal_done", math.inf) == 1
        if not done:
            return False, "calibration did not finish"
        locked = untils(output, "lock", 1)[-1]
        if locked["reached"] != 1:
            return False, f"no lock within {LOCK_TIMEOUT_S * 1e6:g} us of calibration"
        drops = [time for time in flag_times(output, "lock", 0) if time > locked["time"]]
        losses = flag_times(output, "loss_of_lock", 1)
        if drops or losses:
            return False, f"lock fell at {drops[:1]} s, loss_of_lock rose at {losses[:1]} s"
        trace = sim.trace_arrays(output)
        slope = np.polyfit(trace["time"] - trace["time"][0], trace["phase"], 1)[0]
        error = (slope / (sim.ratio_word(ratio) / 65536 * F_REF) - 1) * 1e6
        if abs(error) > 1.0:
            return False, f"locked at {error:.2f} ppm from the target"
        codes = output["read"][0]["data"]
        start = untils(output, "cal_busy", 1)[0]["time"]
        return True, (f"band {codes & 7}, trim {(codes >> 4) & 7}, lock {(locked['time'] - start) * 1e6:.1f} us "
                      f"after start, held {hold_s * 1e6:g} us, loss_of_lock clear, {error:+.3f} ppm")

    # Calibration that cannot succeed

    def failed_calibration(self, params, good_ratio, bad_ratio):
        output = self.simulate(params, ["reset 4"] + calibration_lines(good_ratio)
                               + [f"until lock 1 {LOCK_TIMEOUT_S:.6e}"]
                               + calibration_lines(bad_ratio) + ["run 1e-6", f"read {STATUS}"],
                               "failed_calibration")
        good, after = output["read"][0]["data"], output["read"][1]["data"]
        status = output["read"][2]["data"]
        state = last_state(output)
        if sim.flag_at(output, "cal_failed", math.inf) != 1 or not status & 16:
            return False, "cal_failed was not set"
        if after != good:
            return False, f"codes changed from {good:#x} to {after:#x}"
        if state["pfd_en"] != 0:
            return False, "the phase detector was left on"
        if status & 1:
            return False, "lock is asserted with the loop open"
        return True, f"cal_failed set, codes {good & 7}/{(good >> 4) & 7} kept, PFD held off"

    # Trim needs at the end codes

    def trim_need(self, params, ratio, code, succeed):
        output = self.simulate(params, ["reset 4"] + calibration_lines(ratio) + ["run 1e-6"],
                               f"trim_{code}_{'inside' if succeed else 'beyond'}")
        failed = sim.flag_at(output, "cal_failed", math.inf) == 1
        codes = output["read"][0]["data"]
        gain = [record for record in output["count"] if record["cal_up"] == 1]
        base = [record for record in output["count"] if record["cal_up"] == 0 and record["level_sel"] == 1]
        measured = (gain[-1]["value"] / base[-1]["value"] - 1) if gain and base else float("nan")
        if succeed:
            if failed:
                return False, f"calibration failed on a need within half a step of code {code} (gain {measured:.4f})"
            if (codes >> 4) & 7 != code:
                return False, f"trim {(codes >> 4) & 7} chosen, {code} expected (gain {measured:.4f})"
            return True, f"trim {code} chosen for gain {measured:.4f}"
        if not failed:
            return False, f"trim {(codes >> 4) & 7} accepted for a need beyond code {code} (gain {measured:.4f})"
        if last_state(output)["pfd_en"] != 0:
            return False, "the phase detector was left on"
        return True, f"cal_failed for gain {measured:.4f}, loop left open"

    # Band-edge targets

    def band_edge(self, params, frequency):
        ratio = ratio_of(frequency)
        output = self.simulate(params, ["reset 4"] + calibration_lines(ratio)
                               + [f"until lock 1 {LOCK_TIMEOUT_S:.6e}", "trace on",
                                  f"run {SHORT_HOLD_S:.6e}", "trace off"],
                               f"edge_{frequency / 1e6:.0f}")
        if sim.flag_at(output, "cal_failed", math.inf) == 1:
            return False, "calibration failed"
        if untils(output, "lock", 1)[-1]["reached"] != 1:
            return False, "no lock after calibration"
        codes = output["read"][0]["data"]
        trace = sim.trace_arrays(output)
        return True, (f"{frequency / 1e9:.4f} GHz in band {codes & 7}, trim {(codes >> 4) & 7}, "
                      f"vc {trace['vc'].min():.3f} to {trace['vc'].max():.3f} V")

    # DVFS steps

    def dvfs(self, params, steps):
        """Calibrate every later entry, then the first, which closes the loop; then step through them."""
        start, later = steps[0], steps[1:]
        entries = list(dict.fromkeys(later))
        order = [ratio for ratio in entries if ratio != start] + [start]
        lines = ["reset 4"]
        for ratio in order:
            lines += calibration_lines(ratio) + [f"until lock 1 {LOCK_TIMEOUT_S:.6e}"]
        for index, ratio in enumerate(entries):
            lines += [f"write {8 + 2 * index} {sim.ratio_word(ratio)}"]
        output = self.simulate(params, lines, "dvfs_calibration")
        if sim.flag_at(output, "cal_failed", math.inf) == 1:
            return False, "a calibration failed"
        codes = {ratio: output["read"][index]["data"] for index, ratio in enumerate(order)}
        delay = [state["aux_delay"] for state in output["state"]][-1]

        # Same again, then write the codes into the entries and step
        for index, ratio in enumerate(entries):
            lines += [f"write {9 + 2 * index} {sim.codes_word(codes[ratio] & 7, (codes[ratio] >> 4) & 7, delay)}"]
        lines += ["trace on"]
        for number, ratio in enumerate(later):
            entry = entries.index(ratio)
            lines += [f"mark step{number}", f"write {CTRL} {ENABLE | DVFS_GO | (entry << 3)}",
                      "until lock 0 1e-6", f"until lock 1 {RELOCK_S:.6e}"]
        lines += ["run 1e-6", f"read {STATUS}"]
        output = self.simulate(params, lines, "dvfs_steps")
        reports = []
        base = 3 * len(order)
        for number, ratio in enumerate(later):
            mark = [record for record in output["mark"] if record["name"] == f"step{number}"][0]["time"]
            dropped, relocked = output["until"][base + 2 * number], output["until"][base + 2 * number + 1]
            if dropped["reached"] != 1:
                return False, f"lock did not drop on the change to {ratio:g}"
            if relocked["reached"] != 1:
                return False, f"no relock within {RELOCK_S * 1e6:g} us of the change to {ratio:g}"
            trace = sim.trace_arrays(output, mark)
            trace = {key: value[trace["time"] <= relocked["time"]] for key, value in trace.items()}
            centre, error = sim.window_errors(trace, ratio * F_REF)
            settle = sim.settling(centre, error, mark)
            band = codes[ratio] & 7
            reports.append(f"to {ratio:g} in band {band}: lock again after {(relocked['time'] - mark) * 1e6:.2f} us"
                           + (f", 100 ppm after {settle * 1e6:.2f} us" if settle is not None else ""))
        if output["read"][-1]["data"] & 2:
            return False, "loss_of_lock was set by a frequency change"
        return True, "; ".join(reports)

    # Reference lost for 2 us

    def reference_stop(self, params, ratio, stop_s):
        output = self.simulate(params, ["reset 4"] + calibration_lines(ratio)
                               + [f"until lock 1 {LOCK_TIMEOUT_S:.6e}", "run 1e-6", "trace on", "run 5e-9", "mark stop",
                                  f"ref_stop {stop_s:.6e}", f"run {stop_s + 1e-7:.6e}", "trace off",
                                  f"until lock 1 {RELOCK_S:.6e}", f"read {STATUS}",
                                  f"write {STATUS} 2", "run 1e-7", f"read {STATUS}"],
                               "reference_stop")
        stop = [record for record in output["mark"] if record["name"] == "stop"][0]["time"]
        # The reference's last transition is the falling edge after its last rising edge
        references = [record["time"] for record in output["edge"] if record["time"] <= stop]
        if not references:
            return False, "no reference edge traced before the stop"
        last_edge = references[-1] + 0.5 / F_REF
        divider = [record["time"] for record in output["div"]]
        lost = [time for time in flag_times(output, "loss_of_lock", 1) if time > stop]
        dropped = [time for time in flag_times(output, "lock", 0) if time > stop]
        if not lost or not dropped:
            return False, "loss_of_lock did not rise or lock did not fall"
        cycles = sum(1 for time in divider if last_edge < time <= max(lost[0], dropped[0]))
        if cycles > MONITOR_CYCLES:
            return False, f"flags changed {cycles} divider cycles after the reference's last edge"
        relocked = untils(output, "lock", 1)[-1]
        if relocked["reached"] != 1:
            return False, f"no relock within {RELOCK_S * 1e6:g} us of the returning reference"
        before, after = output["read"][1]["data"], output["read"][2]["data"]
        if not before & 2:
            return False, "loss_of_lock did not stay set until written"
        if after & 2:
            return False, "writing status bit 1 did not clear loss_of_lock"
        return True, (f"flags changed {cycles} divider cycles after the reference's last edge, relock "
                      f"{(relocked['time'] - stop - stop_s) * 1e6:.2f} us after the reference returned, "
                      f"loss_of_lock held until written")

    # Refused register writes

    def refused_writes(self, params):
        bad = [(RATIO, (7 << 16)), (RATIO, (17 << 16)), (RATIO, (16 << 16) | 1), (8, (20 << 16)),
               (10, (4 << 16) | 100)]
        lines = ["reset 4", f"write {RATIO} {sim.ratio_word(9.25)}", f"write 8 {sim.ratio_word(10.5)}",
                 f"write 10 {sim.ratio_word(11.0)}"]
        reads = [RATIO, 8, 10, CODES, AUX_DELAY]
        lines += [f"read {address}" for address in reads]
        for address, value in bad:
            lines += [f"write {address} {value}", f"read {STATUS}"]
            lines += [f"read {address}" for address in reads]
            lines += [f"write {STATUS} 32", f"read {STATUS}"]
        output = self.simulate(params, lines, "refused_writes")
        values = [record["data"] for record in output["read"]]
        before = values[:len(reads)]
        position = len(reads)
        for address, value in bad:
            status, after, cleared = values[position], values[position + 1:position + 1 + len(reads)], \
                values[position + 1 + len(reads)]
            position += len(reads) + 2
            if not status & 32:
                return False, f"write of {value:#x} to {address} did not set ratio_error"
            if after != before:
                return False, f"write of {value:#x} to {address} changed the registers: {before} to {after}"
            if cleared & 32:
                return False, "ratio_error did not clear when written"
        return True, f"{len(bad)} writes refused, each setting ratio_error and changing nothing else"

    # Calibrated cold, then heated

    def heating(self, params, frequency, drift, steps, ramp_s):
        lines = ["reset 4"] + calibration_lines(ratio_of(frequency)) + [f"until lock 1 {LOCK_TIMEOUT_S:.6e}"]
        for step in range(1, steps + 1):
            lines += [f"ring_scale {1 + drift * step / steps:.6f}", f"run {ramp_s / steps:.6e}"]
        lines += [f"run {SHORT_HOLD_S:.6e}", f"read {STATUS}"]
        output = self.simulate(params, lines, "heating")
        status = output["read"][-1]["data"]
        if not status & 1 or status & 2:
            return False, f"lock lost while the ring drifted {drift * 100:.0f}%"
        return True, f"{frequency / 1e9:.4f} GHz held through {drift * 100:.0f}% of drift"

    # Reset test in Icarus

    def reset_test(self):
        image = self.folder / "reset_test.vvp"
        sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
        result = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                                 str(RESET_BENCH)] + sources, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"reset test does not compile:\n{result.stdout}{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        if result.returncode != 0 or result.stderr.strip():
            raise BenchError(f"reset test failed to run:\n{result.stdout}{result.stderr}")
        return reset_unknowns(result.stdout)


RESET_OUTPUTS = 15


def reset_unknowns(text):
    """Outputs of the reset test that were x or z in reset or after it."""
    unknown, seen = set(), 0
    for line in text.splitlines():
        words = dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)
        if not line.startswith("output ") or set(words) != {"moment", "name", "unknown"} \
                or words["unknown"] not in ("0", "1"):
            raise BenchError(f"reset test: unparsed line {line!r}")
        seen += 1
        if words["unknown"] == "1":
            unknown.add(words["name"])
    if seen != 2 * RESET_OUTPUTS:
        raise BenchError(f"reset test reported {seen} outputs, {2 * RESET_OUTPUTS} expected")
    return sorted(unknown)


def heating_target(params):
    """Target of the least room below V_mid: the gap point whose band locks lowest."""
    mid = params["levels"]["mid"]
    worst = None
    for band in range(7):
        lower = float(np.interp(mid, params["ring"]["vc"], params["ring"]["f"][band]))
        upper = float(np.interp(mid, params["ring"]["vc"], params["ring"]["f"][band + 1]))
        target = (lower + upper) / 2 * (1 + 2e-3)
        voltage = locked_voltage(params, band + 1, target)
        if 2.0e9 <= target <= 4.0e9 and (worst is None or voltage < worst[1]):
            worst = (target, voltage)
    return worst[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder)
    print(f"logic bench: model and control logic in Icarus, runs in {folder}", flush=True)
    sim.compile_model(folder)

    tables = {corner: read_band_table(CASES / f"band_table_{corner}.txt") for corner in ("tt", "ss", "ff")}
    nominal = table_params(tables["tt"])

    # Start-up to fractional lock
    bench.case("startup_12.8", bench.startup, nominal, 12.8, LONG_HOLD_S)
    bench.case("startup_8.5", bench.startup, nominal, 8.5, LONG_HOLD_S)

    # A target no band reaches: the top band at V_hi lies below 4.0 GHz
    slow = table_params(tables["tt"], scale=3.9e9 / tables["tt"]["bands"][7][3])
    bench.case("calibration_fails", bench.failed_calibration, slow, 12.8, 16.0)

    # Trim needs 0.3 steps past each end code, inside its half step, and 0.7
    # steps past it, beyond. The gain count follows the main pump current, so
    # the need is set through it, on a ring whose K_VCO/f is 1.0 per volt.
    for code, past, succeed in ((0, 0.3, True), (0, 0.7, False), (7, 0.3, True), (7, 0.7, False)):
        current = GAIN_TARGET / NOMINAL_STEP * TRIM_STEP ** (3 - code + (past if code == 0 else -past))
        params = sim.nominal_params(f_ref=F_REF)
        for key in ("main_up", "main_dn", "aux_up", "aux_dn"):
            params["pump"][key] = [current * value for value in params["pump"][key]]
        bench.case(f"trim_{code}_{'inside' if succeed else 'beyond'}", bench.trim_need,
                   params, 12.8, code, succeed)

    # Band edges with tables shaped like tt, ss and ff
    for corner, table in tables.items():
        params = table_params(table)
        for name, frequency in [("2.0GHz", 2.0e9), ("4.0GHz", 4.0e9)] + gap_targets(params):
            bench.case(f"edge_{corner}_{name}", bench.band_edge, params, frequency)

    # Frequency changes
    bench.case("dvfs_small", bench.dvfs, nominal, [12.8, 13.0])
    bench.case("dvfs_large", bench.dvfs, nominal, [8.0, 16.0, 8.0])

    # Reference lost, refused writes
    bench.case("reference_stop", bench.reference_stop, nominal, 12.8, 2e-6)
    bench.case("refused_writes", bench.refused_writes, nominal)

    # Calibrated at -40 C and 0.665 V, then heated to 125 C. The ss table is
    # the hot part, and cold the ring runs slower by the largest drift that
    # the drift bench measured at the ss process.
    hot = table_params(tables["ss"])
    cold = table_params(tables["ss"], scale=1 / (1 + HEATED_DRIFT))
    cold["divider_fmax"] = hot["divider_fmax"]
    bench.case("heated_after_calibration", bench.heating, cold, heating_target(cold), HEATED_DRIFT, 20, 20e-6)

    # Reset test
    unknown = bench.reset_test()
    print(f"reset test: {len(unknown)} outputs unknown after reset{': ' + ', '.join(unknown) if unknown else ''}")

    failures = sum(1 for _, verdict, _ in bench.outcomes if verdict == "FAIL")
    misses = [name for name, verdict, _ in bench.outcomes if verdict == "MISS"]
    for name, verdict, reason in bench.outcomes:
        if verdict != "PASS":
            print(f"{verdict.lower()}: {name}: {reason}")
    print(f"model runs: {bench.cpu_s / 60:.2f} CPU-minutes")
    print(f"failures = {failures}")
    print(f"cases = {len(bench.outcomes)}")
    print(f"x_outputs = {len(unknown)}")
    print(f"misses = {len(misses)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sim.ModelError) as error:
        sys.exit(f"logic bench failed: {error}")
