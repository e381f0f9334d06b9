#!/usr/bin/env python3
# Settling plot from a model bench run
#
# Generates doc/plots/settling_CORNER.png. It reads the model bench's run
# folder of one corner (command.log and model/params_*.json), runs again in
# the model the slowest DVFS step of each direction that the bench timed,
# checks that each run gives the bench's own settling time, and plots them.

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from model import sim  # noqa: E402

CORNER_LINE = re.compile(r"^model bench: corner (\S+), vdd ([0-9.]+) V")
CALIBRATION_LINE = re.compile(r"^  (?P<label>[^:]+): N (?P<ratio>[0-9.]+) \((?P<ghz>[0-9.]+) GHz\): band (?P<band>\d+), "
                              r"trim (?P<trim>\d+), aux delay (?P<aux>\d+)$")
STEP_LINE = re.compile(r"^  (?P<label>[^:]+): (?P<start>[0-9.]+) to (?P<end>[0-9.]+) GHz, both ends near the "
                       r"(?P<edge>low|high) end of vc \(band (?P<band_from>\d+) trim (?P<trim_from>\d+) at [0-9.]+ V "
                       r"to band (?P<band_to>\d+) trim (?P<trim_to>\d+) at [0-9.]+ V\): (?P<settle>[0-9.]+) us "
                       r"\((?P<run>[0-9.]+) us run\)$")
FIGURE_LINE = re.compile(r"^settle_us = ([0-9.]+)$")
# The bench prints microseconds to three places
AGREE_S = 1e-9


class PlotError(RuntimeError):
    pass


def read_log(path):
    """Corner, calibrations by pump set, timed steps and the settle_us figure from the bench's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no model bench log {path}")
    corner, figure, calibrations, steps = None, None, {}, []
    for line in path.read_text().splitlines():
        if (match := CORNER_LINE.match(line)) and corner is None:
            corner = match.group(1)
        elif match := CALIBRATION_LINE.match(line):
            calibrations.setdefault(match["label"], []).append(
                {"ratio": float(match["ratio"]), "ghz": float(match["ghz"]), "band": int(match["band"]),
                 "trim": int(match["trim"]), "aux_delay": int(match["aux"])})
        elif match := STEP_LINE.match(line):
            steps.append({"label": match["label"], "start": float(match["start"]), "end": float(match["end"]),
                          "edge": match["edge"], "band_from": int(match["band_from"]),
                          "trim_from": int(match["trim_from"]), "band_to": int(match["band_to"]),
                          "trim_to": int(match["trim_to"]), "settle_s": float(match["settle"]) * 1e-6,
                          "run_s": float(match["run"]) * 1e-6})
        elif match := FIGURE_LINE.match(line):
            figure = float(match.group(1)) * 1e-6
    if corner is None or figure is None or not steps:
        raise PlotError(f"{path}: no corner, settle_us or timed DVFS step in the log")
    return corner, figure, calibrations, steps


def slowest_steps(steps, figure):
    """The slowest step of each direction; the slower of the two must be the bench's figure."""
    chosen = {}
    for step in steps:
        key = (step["start"], step["end"])
        if key not in chosen or step["settle_s"] > chosen[key]["settle_s"]:
            chosen[key] = step
    slowest = max(step["settle_s"] for step in chosen.values())
    if abs(slowest - figure) > AGREE_S:
        raise PlotError(f"the slowest step in the log takes {slowest * 1e6:.3f} us, settle_us is {figure * 1e6:.3f} us")
    return sorted(chosen.values(), key=lambda step: step["start"])


def entry(calibrated, ghz, band, trim):
    """A DVFS entry as the bench makes it: the calibrated ratio, and the trim and delay of the nearest band."""
    targets = [result for result in calibrated if abs(result["ghz"] - ghz) < 0.05]
    if not targets:
        raise PlotError(f"no calibration of {ghz} GHz in the log")
    nearest = min(calibrated, key=lambda result: (abs(result["band"] - band), result["band"]))
    if nearest["trim"] != trim:
        raise PlotError(f"band {band}: the nearest calibration has trim {nearest['trim']}, the step printed {trim}")
    return {"ratio": targets[0]["ratio"], "band": band, "trim": trim, "aux_delay": nearest["aux_delay"]}


def rerun(folder, scratch, calibrations, step):
    params_path = folder / "model" / f"params_{step['label'].replace(' ', '_')}.json"
    if not params_path.is_file():
        raise PlotError(f"no fitted parameters {params_path}")
    params = json.loads(params_path.read_text())
    calibrated = calibrations.get(step["label"])
    if not calibrated:
        raise PlotError(f"no calibration of {step['label']} in the log")
    source = entry(calibrated, step["start"], step["band_from"], step["trim_from"])
    destination = entry(calibrated, step["end"], step["band_to"], step["trim_to"])
    result = sim.run(params, {"name": "dvfs_step", "from": source, "to": destination, "run_s": step["run_s"]}, scratch)
    if result["settle_s"] is None or abs(result["settle_s"] - step["settle_s"]) > AGREE_S:
        raise PlotError(f"{step['label']}, {step['start']} to {step['end']} GHz: the model now gives "
                        f"{result['settle_s']} s where the bench printed {step['settle_s'] * 1e6:.3f} us")
    print(f"  {step['label']}, {step['start']:.1f} to {step['end']:.1f} GHz, band {source['band']} to "
          f"{destination['band']}, aux delay {destination['aux_delay']}: {result['settle_s'] * 1e6:.3f} us, as the "
          f"bench printed", flush=True)
    return params, source, destination, result


def traces(result):
    """Output frequency each reference period, vc, vx and the auxiliary enable, from the request."""
    output = result["output"]
    request = [record for record in output["mark"] if record["name"] == "request"][0]["time"]
    edges = sim.trace_arrays(output, request)
    if len(edges["time"]) < 3:
        raise PlotError("fewer than three traced reference edges after the request")
    frequency = np.diff(edges["phase"]) / np.diff(edges["time"])
    enables = [record["time"] for record in output["state"] if record["time"] > request and record["aux_en"] == 1]
    return {"time": edges["time"] - request, "middle": (edges["time"][1:] + edges["time"][:-1]) / 2 - request,
            "frequency": frequency, "vc": edges["vc"], "vx": edges["vx"],
            "aux_on": enables[0] - request if enables else None}


def plot(folder, out, scratch, run):
    corner, figure, calibrations, steps = read_log(folder / "command.log")
    chosen = slowest_steps(steps, figure)
    print(f"model bench at {corner}: settle_us {figure * 1e6:.3f}; running the slowest step of each direction "
          f"again in {scratch}", flush=True)
    runs = [(step,) + rerun(folder, scratch, calibrations, step) for step in chosen]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axes = plt.subplots(3, 1, figsize=(8, 8.5), dpi=80, sharex=True)
    for (step, _, source, destination, result), color in zip(runs, ("tab:blue", "tab:orange")):
        trace = traces(result)
        label = (f"{step['start']:.1f} to {step['end']:.1f} GHz, {step['label']}, band {source['band']} to "
                 f"{destination['band']}: {result['settle_s'] * 1e6:.3f} us")
        axes[0].plot(trace["middle"] * 1e6, trace["frequency"] / 1e9, color=color, linewidth=1, label=label)
        window = result["trace"]
        axes[1].semilogy(window["time"] * 1e6, np.maximum(np.abs(window["error_ppm"]), 0.1), color=color,
                         linewidth=1)
        axes[1].axvline(result["settle_s"] * 1e6, color=color, linestyle="--", linewidth=1)
        axes[2].plot(trace["time"] * 1e6, trace["vc"], color=color, linewidth=1)
        axes[2].plot(trace["time"] * 1e6, trace["vx"], color=color, linewidth=1, linestyle=":")
        if trace["aux_on"] is not None:
            for axis in axes:
                axis.axvline(trace["aux_on"] * 1e6, color=color, linestyle="-.", linewidth=0.8)
    axes[0].set_ylabel("output (GHz)")
    axes[0].set_title("output frequency, each reference period", fontsize=9)
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].axhline(100, color="grey", linewidth=1)
    axes[1].set_ylabel("|error| (ppm)")
    axes[1].set_title("error of 64-cycle windows at their centres; dashed: settled to 100 ppm", fontsize=9)
    axes[2].set_ylabel("V")
    axes[2].set_title("vc (solid) and vx (dotted); dash-dot: auxiliary pump enabled", fontsize=9)
    axes[2].set_xlabel("time from the DVFS request (us)")
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    figure_.suptitle(f"DVFS steps in the model, {corner} corner, slowest of each direction, {run}\n"
                     "real-number model around the RTL, with the blocks fitted to schematic runs at this corner",
                     fontsize=9)
    figure_.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(out, dpi=80)
    plt.close(figure_)
    print(f"wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model bench's slowest DVFS steps.")
    parser.add_argument("folder", help="the model bench's run folder of one corner, e.g. .../spec/model/tt")
    parser.add_argument("--run", required=True, help="words that name the run, for the title")
    parser.add_argument("--out", help="default doc/plots/settling_CORNER.png")
    parser.add_argument("--scratch", help="folder for the model runs, default build/plots/settling_CORNER")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        corner = read_log(folder / "command.log")[0]
        out = Path(args.out) if args.out else ROOT / "doc" / "plots" / f"settling_{corner}.png"
        scratch = Path(args.scratch) if args.scratch else ROOT / "build" / "plots" / f"settling_{corner}"
        plot(folder, out, scratch, args.run)
    except (PlotError, sim.ModelError) as error:
        print(f"settling plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
