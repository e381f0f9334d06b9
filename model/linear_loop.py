# Linear loop at the reference rate

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

# Plan values of the first-cut loop
NOMINAL = {
    "icp": 40e-6,
    "alpha": 0.75,
    "r1": 3.0e3,
    "c1": 16e-12,
    "c2": 1.8e-12,
    "r2": 4.0e3,
    "c3": 0.8e-12,
    "kvco_per_volt": 1.0,
}

LOWEST_HZ = 1e3
HIGHEST_HZ = 10e9


class LoopError(ValueError):
    pass


def pump_currents(values):
    """Main and auxiliary pump currents (magnitudes, A); i_aux overrides alpha."""
    main = values["icp"]
    aux = values.get("i_aux", values["alpha"] * main)
    if not (main > 0 and aux >= 0 and np.isfinite(main) and np.isfinite(aux)):
        raise LoopError(f"pump currents must be finite, main positive: {main}, {aux}")
    return main, aux


def transimpedances(s, values):
    """vctrl per ampere pushed into vc, and per ampere pushed into vx.

    Nodal equations of the filter: C2 on vc, R1 from vc to vx with C1 on vx,
    R2 from vc to vctrl with C3 on vctrl."""
    r1, c1, c2, r2, c3 = (values[name] for name in ("r1", "c1", "c2", "r2", "c3"))
    if min(r1, c1, c2, r2) <= 0 or c3 < 0:
        raise LoopError(f"filter values must be positive: {r1, c1, c2, r2, c3}")
    admittance = np.array([
        [s * c2 + 1 / r1 + 1 / r2, -1 / r1, -1 / r2],
        [-1 / r1, s * c1 + 1 / r1, 0],
        [-1 / r2, 0, s * c3 + 1 / r2],
    ])
    into_vc = np.linalg.solve(admittance, [1, 0, 0])[2]
    into_vx = np.linalg.solve(admittance, [0, 1, 0])[2]
    return into_vc, into_vx


def open_loop(frequency, values, reference_hz):
    """Open-loop gain G(j 2 pi f) of the dual-pump loop.

    G = (I_M Z_vc - I_S Z_vx) (K_VCO / N) / s, with K_VCO / N = f_ref (K_VCO / f),
    times exp(-s T_ref / 2) for the detector, which samples once a reference
    period."""
    main, aux = pump_currents(values)
    kvco_over_n = reference_hz * values["kvco_per_volt"]
    if not kvco_over_n > 0:
        raise LoopError(f"K_VCO/f must be positive, not {values['kvco_per_volt']}")
    s = 2j * np.pi * frequency
    into_vc, into_vx = transimpedances(s, values)
    filter_voltage = main * into_vc - aux * into_vx
    sampling = np.exp(-s / (2 * reference_hz))
    return filter_voltage * kvco_over_n / s * sampling


def unity_gain(values, reference_hz):
    """Bandwidth (Hz), the frequency where |G| = 1, and the phase margin there (degrees)."""
    def excess(log_f):
        return np.log(abs(open_loop(np.exp(log_f), values, reference_hz)))

    low, high = np.log(LOWEST_HZ), np.log(HIGHEST_HZ)
    if not (excess(low) > 0 > excess(high)):
        raise LoopError("the open-loop gain does not cross unity between 1 kHz and 10 GHz")
    bandwidth = float(np.exp(brentq(excess, low, high, xtol=1e-9)))

    # The gain falls at least as 1/s^2 below the zero, so G s^2 keeps the
    # phase within (-180, 180) degrees and its angle is the margin itself.
    s = 2j * np.pi * bandwidth
    margin = float(np.degrees(np.angle(open_loop(bandwidth, values, reference_hz) * s * s)))
    return bandwidth, margin


def closed_loop_bandwidth(values, reference_hz):
    """Closed-loop -3 dB bandwidth (Hz) of H = G / (1 + G), above any peaking."""
    def excess(log_f):
        gain = open_loop(np.exp(log_f), values, reference_hz)
        return np.log(abs(gain / (1 + gain))) + 0.5 * np.log(2)

    crossover, _ = unity_gain(values, reference_hz)
    grid = np.log(crossover) + np.linspace(0, np.log(reference_hz / 2 / crossover), 400)
    above = [excess(point) for point in grid]
    for index in range(len(grid) - 1):
        if above[index] > 0 >= above[index + 1]:
            return float(np.exp(brentq(excess, grid[index], grid[index + 1], xtol=1e-9)))
    raise LoopError("the closed loop does not fall 3 dB below half the reference frequency")


def loop_figures(values, reference_hz):
    """Bandwidth and closed-loop bandwidth in Hz, phase margin in degrees."""
    bandwidth, margin = unity_gain(values, reference_hz)
    return {"bandwidth_hz": bandwidth, "margin_deg": margin,
            "closed_hz": closed_loop_bandwidth(values, reference_hz)}


def vco_wander(ratios, reference_hz, values=NOMINAL):
    """VCO phase deviation in cycles at each reference edge, for a ratio sequence.

    The loop starts in lock. Each reference cycle the pump charge follows the
    phase error at the detector, the filter state is advanced exactly over
    the cycle, and the VCO phase integrates K_VCO times vctrl."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) < 2:
        raise ValueError("vco_wander needs a sequence of at least two ratios")
    period = 1.0 / reference_hz
    centre = reference_hz * ratios.mean()
    gain = values["kvco_per_volt"] * centre
    r1, c1, c2, r2, c3 = (values[name] for name in ("r1", "c1", "c2", "r2", "c3"))

    # state: vc, vx, vctrl (deviations) and VCO phase deviation in cycles
    system = np.zeros((4, 4))
    system[:3, :3] = [[-(1 / r1 + 1 / r2) / c2, 1 / (r1 * c2), 1 / (r2 * c2)],
                      [1 / (r1 * c1), -1 / (r1 * c1), 0],
                      [1 / (r2 * c3), 0, -1 / (r2 * c3)]]
    system[3, 2] = gain
    step = expm(system * period)

    state = np.zeros(4)
    divider_phase = 0.0
    wander = np.empty(len(ratios))
    for index, ratio in enumerate(ratios):
        wander[index] = state[3]
        vco_phase = centre * index * period + state[3]
        lead = (divider_phase - vco_phase) / (centre + gain * state[2])
        charge = values["icp"] * lead
        state[0] += charge / c2
        state[1] -= values["alpha"] * charge / c1
        state = step @ state
        divider_phase += ratio
    return wander
