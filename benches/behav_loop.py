#!/usr/bin/env python3
# Behavioural loop, fraction step

import argparse
import string
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import signals, spice  # noqa: E402
from benches.loop import BEHAV, FRAC_STEPS, REFERENCE_HZ, VVP, ratio_code  # noqa: E402

RUNS = ROOT / "build" / "behav"
PLOT = ROOT / "doc" / "plots" / "behav_fraction_step.png"

VDD = 0.7
STEP_TIME = 2e-6
STOP_TIME = 4.5e-6
MAX_STEP = 10e-12
RELTOL = 1e-4
WINDOW_CYCLES = 32
SETTLE_PPM = 100.0
AUX_DELAY = 28


def make_deck(start, target, aux_delay, restart):
    values = {
        "behav": BEHAV,
        "vvp": VVP,
        "int_a": start[0],
        "frac_a": start[1],
        "int_b": target[0],
        "frac_b": target[1],
        "aux_delay": aux_delay,
        "tstep": STEP_TIME,
        "tstep_end": STEP_TIME + 20e-12,
        "restart_level": VDD if restart else 0,
        "tstop": STOP_TIME,
        "tmax": MAX_STEP,
        "reltol": RELTOL,
    }
    return string.Template((BEHAV / "loop.sp").read_text()).substitute(values)


def run_case(name, start, target, aux_delay, restart):
    folder = RUNS / name
    print(f"{name}: running {STOP_TIME * 1e6:g} us, step at {STEP_TIME * 1e6:g} us", flush=True)
    _, cpu = spice.run(make_deck(start, target, aux_delay, restart), folder, "loop")

    control = spice.read_wrdata(folder / "control.txt", ["v(vctrl)"])
    spice.check_end(control["time"], STOP_TIME, folder / "loop.sp")

    vco = spice.rising(*spice.read_events(folder / "vco_events.txt"))
    reference = spice.rising(*spice.read_events(folder / "ref_events.txt"))
    aux_times, aux_high = spice.read_events(folder / "aux_events.txt")

    target_hz = REFERENCE_HZ * (target[0] + target[1] / FRAC_STEPS)
    period = 1.0 / REFERENCE_HZ
    cycle_times, cycle_hz = signals.cycle_frequency(vco, reference)
    fit_times, fit_hz = signals.window_frequency(vco, reference, WINDOW_CYCLES * period / 2)
    fit_ppm = signals.ppm(fit_hz, target_hz)
    settle = signals.settling_time(fit_times, fit_ppm, STEP_TIME, SETTLE_PPM)
    direction = 1.0 if target_hz > REFERENCE_HZ * (start[0] + start[1] / FRAC_STEPS) else -1.0
    overshoot = max(0.0, (direction * fit_ppm[fit_times > STEP_TIME]).max())
    print(f"{name}: settled to {SETTLE_PPM:g} ppm in {settle * 1e9:.0f} ns, "
          f"overshoot {overshoot:.0f} ppm, CPU {cpu:.1f} s", flush=True)
    return {
        "name": name, "cpu": cpu, "settle": settle, "overshoot": overshoot,
        "target": target_hz, "cycle_times": cycle_times, "cycle_hz": cycle_hz,
        "fit_times": fit_times, "fit_hz": fit_hz, "aux_times": aux_times, "aux_high": aux_high,
    }


def aux_low_spans(times, high, after):
    spans, start = [], None
    for time, level in zip(times, high):
        if not level and start is None:
            start = time
        elif level and start is not None:
            if time > after:
                spans.append((start, time))
            start = None
    return spans


def from_step(times):
    return (np.asarray(times) - STEP_TIME) * 1e9


def plot(results, start_ratio, target_ratio, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = {"aux": "tab:red", "both": "tab:blue"}
    labels = {"aux": "auxiliary pump off at the step", "both": "both pumps throughout"}
    for result in results:
        colour = colours[result["name"]]
        axes.plot(from_step(result["cycle_times"]), result["cycle_hz"] / 1e9, color=colour,
                  alpha=0.2, linewidth=0.6)
        axes.plot(from_step(result["fit_times"]), result["fit_hz"] / 1e9, color=colour, linewidth=1.6,
                  label=f"{labels[result['name']]}, {result['settle'] * 1e9:.0f} ns")
        if result["name"] == "aux":
            for low, high in aux_low_spans(result["aux_times"], result["aux_high"], STEP_TIME):
                axes.axvspan(from_step(low), from_step(high), color="tab:red", alpha=0.12,
                             label="aux_en low")
    target = results[0]["target"] / 1e9
    axes.axhspan(target * (1 - SETTLE_PPM * 1e-6), target * (1 + SETTLE_PPM * 1e-6),
                 color="0.6", alpha=0.4, label=f"target \u00b1{SETTLE_PPM:g} ppm")
    axes.set_xlim(-200, 1200)
    low, high = sorted((REFERENCE_HZ * start_ratio / 1e9, REFERENCE_HZ * target_ratio / 1e9))
    axes.set_ylim(low - 0.5 * (high - low), high + 0.5 * (high - low))
    axes.set_xlabel("time from the fraction step (ns)")
    axes.set_ylabel("output frequency (GHz)")
    axes.set_title(f"Behavioural loop, N = {start_ratio:g} to {target_ratio:g}, "
                   f"thin: per reference cycle, bold: {WINDOW_CYCLES}-cycle fit", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Behavioural loop, fraction step")
    parser.add_argument("--start", type=float, default=12.8, help="ratio before the step")
    parser.add_argument("--target", type=float, default=12.85, help="ratio after the step")
    parser.add_argument("--aux-delay", type=int, default=AUX_DELAY,
                        help="reference cycles from the step to aux_en")
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args()

    if not VVP.is_file():
        sys.exit(f"{VVP} is missing: run make cosim first")
    start, target = ratio_code(args.start), ratio_code(args.target)
    print(f"N = {start[0]} + {start[1]}/{FRAC_STEPS} to {target[0]} + {target[1]}/{FRAC_STEPS}, "
          f"aux_delay {args.aux_delay}, maximum step {MAX_STEP * 1e12:g} ps", flush=True)

    results = [
        run_case("aux", start, target, args.aux_delay, restart=True),
        run_case("both", start, target, args.aux_delay, restart=False),
    ]

    print(f"\n{'case':6} {'settle_ns':>10} {'overshoot_ppm':>14} {'cpu_s':>7} {'cpu_s_per_us':>13}")
    for result in results:
        print(f"{result['name']:6} {result['settle'] * 1e9:10.0f} {result['overshoot']:14.0f} "
              f"{result['cpu']:7.1f} {result['cpu'] / (STOP_TIME * 1e6):13.2f}")

    plot(results, args.start, args.target, args.plot)
    print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
