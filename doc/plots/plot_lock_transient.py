#!/usr/bin/env python3
# Lock transient plot from a loop bench run
#
# Generates doc/plots/lock_transient_CORNER.png from the loop bench's run
# folder of one corner (its settle/ folder and command.log).

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from measure import signals, spice  # noqa: E402

NODES = ["v(ref)", "v(fdiv)", "v(xtop.vc)", "v(xtop.vx)", "v(xtop.vctrl)"]
MEAN_CYCLES = 16
LOG_PATTERNS = {
    "corner": re.compile(r"^model bench: corner (\S+), vdd ([0-9.]+) V"),
    "target": re.compile(r"^loop at \S+: target ([0-9.]+) GHz \(N = ([0-9.]+)\), band (\d+), trim (\d+)"),
    "enable": re.compile(r"^settle: detector enabled and force switch opened at ([0-9.]+) ns"),
    "window": re.compile(r"^settle window ([0-9.]+) to ([0-9.]+) ns: ([-+0-9.]+) ppm"),
    "twin_lag": re.compile(r"^twin B less the base run, divider lag \(ps\): (.+)$"),
    "model_lag": re.compile(r"^model, stepped less base run, divider lag \(ps\): (.+)$"),
}


class PlotError(RuntimeError):
    pass


def read_log(path):
    """Corner, target, enable time, judged windows and the twin's answer from the bench's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no loop bench log {path}")
    found = {"window": []}
    for line in path.read_text().splitlines():
        for key, pattern in LOG_PATTERNS.items():
            match = pattern.match(line)
            if not match:
                continue
            if key == "window":
                found["window"].append(tuple(float(value) for value in match.groups()))
            elif key in ("twin_lag", "model_lag"):
                try:
                    found[key] = np.array([float(word) for word in match.group(1).split()])
                except ValueError:
                    raise PlotError(f"{path}: unreadable series in {line!r}") from None
            elif key not in found:
                found[key] = match.groups()
    missing = [key for key in LOG_PATTERNS if key not in found or (key == "window" and len(found[key]) != 2)]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)} in the log (a settling run and a twin are needed)")
    if len(found["twin_lag"]) != len(found["model_lag"]):
        raise PlotError(f"{path}: the twin's and the model's series differ in length")
    return {"corner": found["corner"][0], "vdd": float(found["corner"][1]),
            "target_hz": float(found["target"][0]) * 1e9, "ratio": float(found["target"][1]),
            "band": int(found["target"][2]), "trim": int(found["target"][3]),
            "enable_s": float(found["enable"][0]) * 1e-9,
            "windows": [(start * 1e-9, end * 1e-9, ppm) for start, end, ppm in found["window"]],
            "twin_lag_ps": found["twin_lag"], "model_lag_ps": found["model_lag"]}


def cycle_errors(ring_edges, reference_edges, target_hz):
    """Ring frequency error in ppm over each reference period, at the period's middle."""
    inside = reference_edges[(reference_edges >= ring_edges[0]) & (reference_edges <= ring_edges[-1])]
    if len(inside) < 2:
        raise PlotError("fewer than two reference edges inside the ring's edges")
    phase = signals.phase_at(ring_edges, inside)
    frequency = np.diff(phase) / np.diff(inside)
    return (inside[1:] + inside[:-1]) / 2, (frequency / target_hz - 1.0) * 1e6


def running_mean(values, count):
    """Mean of each run of count values, at the run's middle."""
    if len(values) < count:
        raise PlotError(f"{len(values)} values, fewer than the {count} of one mean")
    return np.convolve(values, np.ones(count) / count, mode="valid")


def phase_errors(ring_edges, reference_edges, ratio, target_hz, settled_from):
    """Ring phase against an ideal clock at ratio times the reference, in seconds, zero on average after settled_from."""
    inside = reference_edges[(reference_edges >= ring_edges[0]) & (reference_edges <= ring_edges[-1])]
    if not np.any(inside >= settled_from):
        raise PlotError("no reference edge after the start of the first judged window")
    cycles = signals.phase_at(ring_edges, inside) - ratio * np.arange(len(inside))
    error = -cycles / target_hz
    return inside, error - error[inside >= settled_from].mean()


def plot(folder, out, run):
    log = read_log(folder / "command.log")
    print(f"loop bench at {log['corner']}: target {log['target_hz'] / 1e9:.4f} GHz, band {log['band']}, "
          f"trim {log['trim']}, detector enabled at {log['enable_s'] * 1e9:.2f} ns", flush=True)
    data = spice.read_wrdata(folder / "settle" / "settle.dat", NODES)
    ring = spice.rising(*spice.read_events(folder / "settle" / "ring_events.txt"))
    vdd = log["vdd"]
    reference = signals.edges(data["time"], data["v(ref)"], vdd / 2, "rise")
    centres, errors = cycle_errors(ring, reference, log["target_hz"])
    smooth = running_mean(errors, MEAN_CYCLES)
    times, lags = phase_errors(ring, reference, log["ratio"], log["target_hz"], log["windows"][0][0])
    print(f"settling run: {len(ring)} ring edges and {len(reference)} reference edges to "
          f"{data['time'][-1] * 1e9:.0f} ns; ring phase {lags[0] * 1e12:+.0f} ps at the first reference edge "
          f"from its mean in the judged windows", flush=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(11, 7.5), dpi=80)
    enable = log["enable_s"] * 1e9

    # Ring frequency against the target
    axis = axes[0, 0]
    axis.plot(centres * 1e9, errors, linewidth=0.5, color="lightsteelblue", label="each reference period")
    middle = centres[MEAN_CYCLES // 2:MEAN_CYCLES // 2 + len(smooth)]
    axis.plot(middle * 1e9, smooth, linewidth=1.4, color="tab:blue", label=f"mean of {MEAN_CYCLES} periods")
    for start, end, ppm in log["windows"]:
        axis.hlines(ppm, start * 1e9, end * 1e9, color="tab:red", linewidth=2)
    axis.plot([], [], color="tab:red", linewidth=2, label="judged windows (freq_error_ppm)")
    axis.axhspan(-100, 100, color="tab:green", alpha=0.15, label="within 100 ppm")
    axis.axvline(enable, color="grey", linestyle=":", linewidth=1)
    axis.set_ylim(-2000, 2000)
    axis.set_ylabel("frequency error (ppm)")
    axis.set_title("ring frequency, settling run", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")

    # Divider lag behind the reference
    axis = axes[0, 1]
    axis.plot(times * 1e9, lags * 1e12, linewidth=1, color="tab:purple")
    axis.axvline(enable, color="grey", linestyle=":", linewidth=1)
    axis.set_ylabel("ring phase lag (ps)")
    axis.set_title(f"ring phase against an ideal {log['target_hz'] / 1e9:.1f} GHz clock at each reference edge,\n"
                   "zero on average over the judged windows", fontsize=9)

    # Filter nodes
    axis = axes[1, 0]
    for node, label in (("v(xtop.vc)", "vc"), ("v(xtop.vx)", "vx (top of C1)"), ("v(xtop.vctrl)", "vctrl")):
        axis.plot(data["time"] * 1e9, data[node] * 1e3, linewidth=0.8, label=label)
    axis.axvline(enable, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("mV")
    axis.set_title("filter, settling run (transistors)", fontsize=9)
    axis.legend(fontsize=7)

    # Twin B less the base run against the model
    axis = axes[1, 1]
    cycles = np.arange(len(log["twin_lag_ps"]))
    axis.plot(cycles, log["twin_lag_ps"], "o-", markersize=3, label="transistors, twin B less base run")
    axis.plot(cycles, log["model_lag_ps"], "s--", markersize=3, label="model, stepped less base run")
    axis.set_xlabel("reference cycles after the 1% reference step")
    axis.set_ylabel("extra divider lag (ps)")
    axis.set_title("answer to a 1% reference step, whole transistor deck", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")

    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Loop at {log['target_hz'] / 1e9:.1f} GHz (N = {log['ratio']:g}), {log['corner']} corner, "
                    f"band {log['band']}, trim {log['trim']}, {run}\nsettling run: PFD, pumps, filter and bias on "
                    f"transistors, behavioural ring and divider, modulator RTL in d_cosim; detector enabled at the "
                    f"dotted line", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the loop bench's settling run and twin answer.")
    parser.add_argument("folder", help="the loop bench's run folder of one corner, e.g. .../spec/loop/tt")
    parser.add_argument("--run", required=True, help="words that name the run, for the title")
    parser.add_argument("--out", help="default doc/plots/lock_transient_CORNER.png")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        corner = read_log(folder / "command.log")["corner"]
        out = Path(args.out) if args.out else ROOT / "doc" / "plots" / f"lock_transient_{corner}.png"
        plot(folder, out, args.run)
    except (PlotError, spice.SimulationError, signals.MeasureError) as error:
        print(f"lock transient plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
