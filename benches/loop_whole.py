#!/usr/bin/env python3
# Whole transistor loop at tt, settling from a phase error

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop  # noqa: E402
from measure import mismatch, signals, spice  # noqa: E402

CORNER = "tt"
CELLS = ("pfd", "pump", "lpf", "ring", "div23_tspc", "div23", "bias", "outbuf")
LIMITS = ROOT / "signoff" / "sinter_tile.limits.toml"
FOLDER = ROOT / "build" / "loop_whole"
PHASE_ERROR = 100e-12
LIMIT_PPM = 100


def environment():
    """Header and netlist of the typical corner, written as signoff writes them for a bench."""
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    corner = corners[CORNER]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise loop.BenchError("PDK_ROOT is not set")
    models = Path(root) / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not models.is_file():
        raise loop.BenchError(f"no models at {models}")
    missing = [cell for cell in CELLS if not (ROOT / "build" / "netlist" / f"{cell}.spice").is_file()]
    if missing or not loop.VVP.is_file():
        raise loop.BenchError("run make netlist cosim first")
    FOLDER.mkdir(parents=True, exist_ok=True)
    header = FOLDER / "header.spice"
    header.write_text("\n".join([f"* {CORNER}", f".include {models}", ".option seed=1", f".temp {corner['temp']}",
                                 f".param vdd={corner['vdd']}"]
                                + [f".param {name}={value}" for name, value in corner["params"].items()]) + "\n")
    cells = FOLDER / "cells.spice"
    cells.write_text("\n".join(f'.include "{ROOT / "build" / "netlist" / f"{cell}.spice"}"' for cell in CELLS) + "\n")
    for name, value in corner["params"].items():
        os.environ[f"SIGNOFF_{name.upper()}"] = str(value)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(FOLDER),
            "SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": str(corner["vdd"])}


def whole_run(env, params, netlist, band, settle, runs):
    """The whole deck from the settling run's state with PHASE_ERROR more lag, until two windows have settled."""
    period = 1 / params["f_ref"]
    target = params["f_ref"] * loop.RATIO
    prime = settle["edge_number"] - 2
    level = settle["state"]["vx"]
    print(f"whole transistor deck from the settling run's state, modulator primed {prime} steps", flush=True)
    divider, count, error, _, options = loop.align_run(env, params, netlist, band, settle, level, prime, runs,
                                                      own_pad=False)
    if count != settle["counts"][prime + 1]:
        raise loop.BenchError(f"the whole deck's first divider period counted {count}, the settling run's "
                              f"{settle['counts'][prime + 1]}")
    level -= error * 1e-6 / loop.log_slope(params, band, level)
    compare = divider[1] * (1 + error * 1e-6) - settle["lag"] - PHASE_ERROR
    source = compare - settle["pad"]
    enable = source - period / 4
    first = source - period * np.floor((source - 0.3e-9) / period)

    # Length from the linear loop, ended where the modulator moves the windows least.  The
    # modulator continues the settling run's sequence, so the linear loop runs on from that
    # run's enable, with the counts of the behavioural blocks alone.
    settle_time = loop.settle_estimate(params, band, level, 0, PHASE_ERROR, loop.SETTLE_LIMIT_PPM)
    start = settle["edge_number"]
    needed = int((loop.SETTLE_MARGIN * settle_time) / period) + 2 * loop.WINDOW_CYCLES
    length = (start + needed + loop.END_SEARCH + 10) * period
    ring, edges = loop.behavioural_divider(params, band, settle["level"], target, length, env["SIGNOFF_DIR"], runs)
    counts = signals.cycle_counts(ring, edges, 4, 31)
    best = None
    for cycles in range(needed, needed + loop.END_SEARCH):
        starts = [cycles - 2 * loop.WINDOW_CYCLES, cycles - loop.WINDOW_CYCLES]
        worst = loop.modulator_errors(counts, settle["first_count"], [start + value for value in starts],
                                      params, band, level)
        if best is None or worst.max() < best[1].max():
            best = (cycles, worst)
        if worst.max() < loop.MODULATOR_PPM:
            break
    cycles, worst = best
    stop = compare + cycles * period + period / 2
    print(f"whole run: filter from {level:.5f} V, detector enabled at {enable * 1e9:.2f} ns with the divider "
          f"{(settle['lag'] + PHASE_ERROR) * 1e12:+.1f} ps behind ({PHASE_ERROR * 1e12:.0f} ps past the settling "
          f"run's lag), {cycles} cycles to {stop * 1e9:.0f} ns; the modulator moves its windows by at most "
          + ", ".join(f"{value:.1f}" for value in worst) + " ppm in the linear loop", flush=True)
    loop.settled_bias(env, netlist, first, "xtop.xbias", runs)
    grid = loop.grid_edges(first, period, stop)
    text = loop.whole_deck(env, params, netlist, band, level, grid, enable, stop, prime, "whole.dat", runs,
                           options=options)
    data = loop.simulate(env, "whole", text, stop, "whole.dat", loop.WHOLE_NODES, runs)

    # Divider counts, then the two windows at the end
    vdd = params["vdd"]
    loop.divider_check(data, vdd, compare - 2.2e-9, "whole")
    clock = loop.rising_edges(data["time"], data["v(clk_out)"], vdd, 0.0, 3, "whole output")
    reference = loop.rising_edges(data["time"], data["v(ref)"], vdd, compare - 0.5e-9, cycles, "whole reference")
    reference = reference[:cycles + 1]
    low = reference[cycles - 2 * loop.WINDOW_CYCLES]
    phase = signals.phase_at(clock, reference[cycles - 2 * loop.WINDOW_CYCLES:cycles + 1])
    errors = signals.window_errors_phase(reference[cycles - 2 * loop.WINDOW_CYCLES:cycles + 1], phase, target, low,
                                         loop.WINDOW_CYCLES * period, 2)
    for number, value in enumerate(errors):
        begin = low + number * loop.WINDOW_CYCLES * period
        print(f"whole window {begin * 1e9:.0f} to {(begin + loop.WINDOW_CYCLES * period) * 1e9:.0f} ns: "
              f"{value:+.2f} ppm", flush=True)
    return errors


def main():
    env = environment()
    runs = loop.Runs()
    netlist = loop.seeded_netlist(env, None)
    print(f"whole transistor loop at {CORNER}, {PHASE_ERROR * 1e12:.0f} ps from the lock of a settling run",
          flush=True)
    params = loop.own_params(env, netlist, runs)
    target = params["f_ref"] * loop.RATIO
    band, vc = loop.choose_band(params, target)
    settle = loop.settling_run(env, params, netlist, band, vc, runs)
    errors = whole_run(env, params, netlist, band, settle, runs)
    loop.cpu_report(runs)
    worst = abs(signals.worst(errors))
    print(f"whole loop, every analog block on transistors (schematic): worse window {worst:.2f} ppm, "
          f"{'within' if worst < LIMIT_PPM else 'outside'} {LIMIT_PPM} ppm")
    if worst >= LIMIT_PPM:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, spice.SimulationError, signals.MeasureError, mismatch.MismatchError,
            ValueError) as error:
        print(f"whole loop failed: {error}", file=sys.stderr)
        sys.exit(1)
