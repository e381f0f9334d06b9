# Linear loop at the reference rate

import numpy as np
from scipy.linalg import expm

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
