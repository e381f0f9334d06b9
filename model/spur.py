# Fractional spurs of the loop at the reference rate

import numpy as np
from scipy.linalg import expm


class SpurError(ValueError):
    pass


def phase_sequence(ratios, loop, reference_hz, mean_ratio=None):
    """Output phase deviation (cycles) at each reference edge of the loop driven by a ratio sequence.

    loop holds the filter (r1, c1, c2, r2, c3), the four pump currents as
    magnitudes (main_up, main_dn, aux_up, aux_dn), kvco_per_volt and
    reset_s, the time for which both up and down sources run on every
    cycle. Each cycle's pump charge follows the sign of the phase error, so
    any difference between up and down currents folds the modulator's noise
    into tones. The loop starts in lock and its offset settles by itself.
    The deviation is taken from a clock at mean_ratio times the reference,
    by default the mean of the sequence."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or len(ratios) < 2:
        raise SpurError("the loop needs a sequence of at least two ratios")
    try:
        r1, c1, c2, r2, c3 = (float(loop[name]) for name in ("r1", "c1", "c2", "r2", "c3"))
        main_up, main_dn, aux_up, aux_dn = (abs(float(loop[name])) for name in
                                            ("main_up", "main_dn", "aux_up", "aux_dn"))
        kvco, reset = float(loop["kvco_per_volt"]), float(loop["reset_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise SpurError(f"loop values missing or unreadable ({error})") from None
    values = np.array([r1, c1, c2, r2, c3, main_up, main_dn, aux_up, aux_dn, kvco])
    if not np.all(np.isfinite(values)) or np.any(values[:4] <= 0) or c3 < 0 or kvco <= 0 or reset < 0:
        raise SpurError(f"loop values must be finite and positive: {values}, reset {reset}")

    # Exact advance of filter and phase over one reference period
    period = 1.0 / reference_hz
    centre = reference_hz * (ratios.mean() if mean_ratio is None else float(mean_ratio))
    gain = kvco * centre
    system = np.zeros((4, 4))
    system[:3, :3] = [[-(1 / r1 + 1 / r2) / c2, 1 / (r1 * c2), 1 / (r2 * c2)],
                      [1 / (r1 * c1), -1 / (r1 * c1), 0],
                      [1 / (r2 * c3), 0, -1 / (r2 * c3)]] if c3 > 0 else \
        [[-1 / (r1 * c2), 1 / (r1 * c2), 0], [1 / (r1 * c1), -1 / (r1 * c1), 0], [0, 0, 0]]
    system[3, 2 if c3 > 0 else 0] = gain
    step = expm(system * period)
    if c3 == 0:
        step[2, :] = step[0, :]

    # Charge of each cycle at the detector, then the period. The loop runs
    # on plain floats because numpy's per-call cost on 4-element arrays is
    # ten times the arithmetic over the 139k cycles of one spur case.
    rows = [tuple(float(value) for value in row) for row in step]
    (a00, a01, a02, a03), (a10, a11, a12, a13), (a20, a21, a22, a23), (a30, a31, a32, a33) = rows
    tracking = c3 == 0
    s0 = s1 = s2 = s3 = 0.0
    target = 0.0
    phase = []
    for index, ratio in enumerate(ratios.tolist()):
        phase.append(s3)
        lag = (target - (centre * index * period + s3)) / (centre + gain * s2)
        late = (lag if lag > 0.0 else 0.0) + reset
        early = (-lag if lag < 0.0 else 0.0) + reset
        s0 += (main_up * late - main_dn * early) / c2
        s1 += (aux_dn * early - aux_up * late) / c1
        if tracking:
            s2 = s0
        s0, s1, s2, s3 = (a00 * s0 + a01 * s1 + a02 * s2 + a03 * s3, a10 * s0 + a11 * s1 + a12 * s2 + a13 * s3,
                          a20 * s0 + a21 * s1 + a22 * s2 + a23 * s3, a30 * s0 + a31 * s1 + a32 * s2 + a33 * s3)
        target += ratio
    return np.array(phase)


def largest_spur(phase, skip_bins=1):
    """Largest line (dBc) and its bin of a phase sequence (cycles) over exactly one period.

    A sinusoidal phase of peak beta radians gives two sidebands of beta / 2
    each, and bin k of the transform of one whole period holds N beta / 2."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < 16 or not np.all(np.isfinite(phase)):
        raise SpurError("a spur needs a finite phase sequence of at least 16 samples")
    spectrum = np.abs(np.fft.rfft(2 * np.pi * (phase - phase.mean()))) / len(phase)
    lines = spectrum[skip_bins:len(phase) // 2]
    if len(lines) == 0 or not np.any(lines > 0):
        raise SpurError("the phase sequence holds no line")
    bin_index = int(np.argmax(lines)) + skip_bins
    return float(20 * np.log10(spectrum[bin_index])), bin_index


def fractional_spur(loop, reference_hz, ratios, mean, warm):
    """Largest fractional spur (dBc) and its offset (Hz) of the loop driven by a modulator's ratios.

    The ratios run from the modulator's reset, and after warm cycles they
    span exactly one whole period of its pattern, which is the span
    analysed. mean is the ratio that the loop's clock runs at."""
    ratios = np.asarray(ratios)
    span = len(ratios) - warm
    if warm < 0 or span < 16:
        raise SpurError(f"{len(ratios)} ratios leave no period to analyse after {warm} warm cycles")
    phase = phase_sequence(ratios, loop, reference_hz, mean)[warm:]
    level, bin_index = largest_spur(phase)
    return level, bin_index * reference_hz / span
