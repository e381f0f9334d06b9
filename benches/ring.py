#!/usr/bin/env python3
# Ring oscillator tuning bench

import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import signals, spice  # noqa: E402

BANDS = range(8)
LEVELS = [0.0, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6, "vdd"]
V_LOW, V_MID, V_HIGH = 0.2, 0.35, 0.5
STARTUP = 2e-9
SETTLE = 0.3e-9
LOAD = "2f"
BIAS = "20u"


class BenchError(RuntimeError):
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


def timing(band):
    """Hold time of each control level and the largest time step for one band.

    A window holds three or more cycles at the slowest corner, and the
    step gives 50 points a cycle at the band's fastest."""
    slowest = 1.0e9 * 1.14 ** band
    fastest = 3.5e9 * 1.14 ** band
    return SETTLE + 3.5 / slowest, 1.0 / (50 * fastest)


def level_value(level, vdd):
    return vdd if level == "vdd" else level


def level_starts(hold, levels=LEVELS, startup=STARTUP):
    """Start and length of each level; hold is one length for all or one for each."""
    holds = list(hold) if np.ndim(hold) else [hold] * len(levels)
    if len(holds) != len(levels):
        raise BenchError(f"{len(holds)} hold times for {len(levels)} levels")
    if np.ndim(hold):
        starts = list(startup + np.concatenate([[0.0], np.cumsum(holds[:-1])]))
    else:
        starts = [startup + index * hold for index in range(len(levels))]
    return list(zip(starts, holds))


def staircase(hold, levels=LEVELS, startup=STARTUP):
    """PWL points of a control held at each level after startup, and the stop time."""
    points = [f"0 {levels[0]}"]
    spans = level_starts(hold, levels, startup)
    for (previous, level), (begin, _) in zip(zip(levels, levels[1:]), spans[1:]):
        value = "{vdd}" if level == "vdd" else level
        points.append(f"{begin:.6g} {previous}")
        points.append(f"{begin + 20e-12:.6g} {value}")
    begin, length = spans[-1]
    return points, float(f"{begin + length:.6g}")


def band_sources(band):
    bits = [(band >> bit) & 1 for bit in range(3)]
    return "\n".join(f"Vband{bit} band{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits))


def deck(band, env):
    hold, step = timing(band)
    points, stop = staircase(hold)
    text = f"""ring tuning, band {band}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.options method=trap

* supply, bias currents and band code
Vdd vdd 0 {{vdd}}
Iiring 0 iring {BIAS}
Iilim 0 ilim {BIAS}
{band_sources(band)}

* control staircase
Vctrl vctrl 0 pwl({' '.join(points)})

Xring vctrl band0 band1 band2 ilim iring outp outn vdd 0 ring
Cloadp outp 0 {LOAD}
Cloadn outn 0 {LOAD}

.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {step:.3g}
wrdata band{band}.txt v(outp) v(outn) i(vdd)
.endc
.end
"""
    return text, stop, hold


def windows(hold, levels=LEVELS, startup=STARTUP):
    for index, (begin, length) in enumerate(level_starts(hold, levels, startup)):
        yield begin + (SETTLE if index else 0.0), begin + length


def level_frequencies(time, outp, outn, vdd, hold, band, levels=LEVELS, startup=STARTUP):
    """Frequency at each level of the staircase, and the first and last edge it used."""
    rising_p = signals.edges(time, outp, vdd / 2, "rise")
    rising_n = signals.edges(time, outn, vdd / 2, "rise")
    frequency, spans = [], []
    for level, (low, high) in zip(levels, windows(hold, levels, startup)):
        inside = rising_p[(rising_p > low) & (rising_p < high)]
        if len(inside) < 3:
            raise BenchError(f"band {band}, vctrl {level}: {len(inside)} edges on outp in the window")
        value = signals.frequency(inside)
        other = rising_n[(rising_n > low) & (rising_n < high)]
        if len(other) < 3 or abs(signals.frequency(other) / value - 1) > 0.01:
            raise BenchError(f"band {band}, vctrl {level}: outn does not follow outp")
        frequency.append(value)
        spans.append((inside[0], inside[-1]))
    return np.array(frequency), spans


def measure_band(band, env, vdd):
    """Frequency and supply current at every control level of one band."""
    text, stop, hold = deck(band, env)
    folder = Path(env["SIGNOFF_DIR"])
    _, cpu = spice.run(text, folder, f"band{band}")
    wave = spice.read_wrdata(folder / f"band{band}.txt", ["v(outp)", "v(outn)", "i(vdd)"])
    time = wave["time"]
    spice.check_end(time, stop, f"band {band}")
    frequency, spans = level_frequencies(time, wave["v(outp)"], wave["v(outn)"], vdd, hold, band)
    current = []
    for first, last in spans:
        span = (time >= first) & (time <= last)
        current.append(-np.trapezoid(wave["i(vdd)"][span], time[span]) / (last - first))
    return frequency, np.array(current), cpu


def at(levels, values, voltage):
    return float(np.interp(voltage, levels, values))


def current_at(results, target, levels):
    """Supply current where a band runs at target, from the band that centres it best."""
    best = None
    for band, (frequency, current) in results.items():
        if frequency[0] <= target <= frequency[-1]:
            voltage = float(np.interp(target, frequency, levels))
            distance = abs(voltage - V_MID)
            if best is None or distance < best[0]:
                best = (distance, band, voltage, float(np.interp(target, frequency, current)))
    return best


def plot(results, levels, env):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = env["SIGNOFF_CORNER"]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for band, (frequency, _) in results.items():
        axes.plot(levels, frequency / 1e9, marker="o", markersize=3, label=f"band {band}")
    for limit in (2.0, 4.0):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    for voltage in (V_LOW, V_HIGH):
        axes.axvline(voltage, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, {corner} corner, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"tuning_{corner}.png"
    figure.savefig(path, dpi=100)
    plt.close(figure)

    # Copy the plain typical run only, because signoff also runs the corner
    # with changed parameters (doubled wire load) in folders named after both.
    if corner == "tt" and folder.name == corner:
        target = Path("doc/plots/tuning_tt.png")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return path


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    levels = np.array([level_value(level, vdd) for level in LEVELS])
    print(f"ring bench: corner {env['SIGNOFF_CORNER']}, vdd {vdd} V, "
          f"{len(BANDS)} bands at vctrl {', '.join(f'{v:.2f}' for v in levels)} V", flush=True)

    # Simulate every band in turn
    results = {}
    for band in BANDS:
        frequency, current, cpu = measure_band(band, env, vdd)
        results[band] = (frequency, current)
        print(f"band {band}: simulated in {cpu:.1f} s cpu", flush=True)

    # Report band by band
    table = []
    for band, (frequency, _) in results.items():
        f_low, f_mid, f_high = (at(levels, frequency, v) for v in (V_LOW, V_MID, V_HIGH))
        slope = (at(levels, frequency, 0.4) - at(levels, frequency, 0.3)) / 0.1
        table.append((f_low, f_high))
        rising = bool(np.all(np.diff(frequency) > 0))
        print(f"band {band}: f_low_ghz {f_low / 1e9:.3f} f_mid_ghz {f_mid / 1e9:.3f} "
              f"f_high_ghz {f_high / 1e9:.3f} f_vdd_ghz {frequency[-1] / 1e9:.3f} "
              f"span {f_high / f_low:.3f} kvco_per_v {slope / f_mid:.3f} "
              f"limit {frequency[-1] / f_high:.3f} rising {'yes' if rising else 'NO'}")
    overlaps = signals.band_overlap(table)
    for code, value in overlaps:
        print(f"bands {code} and {code + 1}: overlap {value:.1f} %")
    found = current_at(results, 3.2e9, levels)
    if found:
        _, band, voltage, current = found
        print(f"supply current at 3.2 GHz: {current * 1e6:.0f} uA (band {band}, vctrl {voltage:.3f} V)")
    print(f"plot: {plot(results, levels, env)}")

    # Figures that signoff judges
    print(f"f_low_ghz = {table[0][0] / 1e9:.4f}")
    print(f"f_high_ghz = {table[-1][1] / 1e9:.4f}")
    print(f"overlap_pct = {min(value for _, value in overlaps):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, signals.MeasureError) as error:
        sys.exit(f"ring bench failed: {error}")
