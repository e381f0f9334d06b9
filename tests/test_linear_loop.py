# Modulator wander through the linear loop

import numpy as np
import pytest

from measure import signals
from measure.signals import MeasureError
from model import linear_loop

REFERENCE_HZ = 250e6


def mash111(count, frac):
    """Reference MASH 1-1-1 output, -3..+4 around zero."""
    size = 1 << 16
    acc1 = acc2 = acc3 = 0
    c2_last = c3_last = c3_before = 0
    out = []
    for _ in range(count):
        acc1 += frac
        c1, acc1 = acc1 >> 16, acc1 % size
        acc2 += acc1
        c2, acc2 = acc2 >> 16, acc2 % size
        acc3 += acc2
        c3, acc3 = acc3 >> 16, acc3 % size
        out.append(c1 + c2 - c2_last + c3 - 2 * c3_last + c3_before)
        c2_last, c3_before, c3_last = c2, c3_last, c3
    return np.array(out)


def test_integer_ratio_has_no_wander():
    wander = linear_loop.vco_wander(np.full(400, 13), REFERENCE_HZ)
    assert np.max(np.abs(wander)) < 1e-9


def test_modulator_wander_is_a_few_picoseconds():
    print("N = 12.8 with a MASH 1-1-1: the plan expects about 2.6 ps rms")
    ratios = 12 + mash111(6000, 52429)
    wander = linear_loop.vco_wander(ratios, REFERENCE_HZ)[1000:]
    rms_ps = np.std(wander) / (REFERENCE_HZ * ratios.mean()) * 1e12
    print(f"wander {rms_ps:.2f} ps rms")
    assert 1.5 < rms_ps < 4.5


def test_garbled_ratio_sequence_fails():
    with pytest.raises(ValueError):
        linear_loop.vco_wander([12], REFERENCE_HZ)


def locked_phase(frequency_errors_ppm, window, wander_scale=1.0):
    """Phase at reference edges: the modulator's wander plus a frequency error per window."""
    ratios = 12 + mash111(3000, 52429)
    target = REFERENCE_HZ * ratios.mean()
    wander = linear_loop.vco_wander(ratios, REFERENCE_HZ)
    times = np.arange(len(ratios)) / REFERENCE_HZ
    frequency = np.full(len(times), target)
    for number, error in enumerate(frequency_errors_ppm):
        frequency[(times >= 4e-6 + number * window) & (times < 4e-6 + (number + 1) * window)] *= 1 + error * 1e-6
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] / REFERENCE_HZ)]) + wander_scale * wander
    return times, phase, target, wander, ratios


def test_regressed_windows_recover_each_error_in_order():
    print("windows of 100 ns at +60 and -25 ppm on top of the modulator's wander")
    times, phase, target, wander, _ = locked_phase([60.0, -25.0], 100e-9, wander_scale=1.3)
    errors = signals.window_errors_regressed(times, phase, target, wander, 4e-6, 100e-9, 2)
    assert errors[0] == pytest.approx(60.0, abs=3.0)
    assert errors[1] == pytest.approx(-25.0, abs=3.0)


@pytest.mark.parametrize("pump, gain, window", [(1.3, 1.2, 100e-9), (1.1, 1.05, 40e-9)])
def test_mismatched_loop_still_cancels_most_wander(pump, gain, window):
    print(f"loop with {pump}x pump and {gain}x gain, regressor from the nominal loop, "
          f"{window * 1e9:.0f} ns windows")
    ratios = 12 + mash111(6000, 52429)
    actual = dict(linear_loop.NOMINAL, icp=40e-6 * pump, kvco_per_volt=gain)
    true_wander = linear_loop.vco_wander(ratios, REFERENCE_HZ, actual)
    nominal_wander = linear_loop.vco_wander(ratios, REFERENCE_HZ)
    target = REFERENCE_HZ * ratios.mean()
    times = np.arange(len(ratios)) / REFERENCE_HZ
    phase = target * times + true_wander
    worst_regressed = worst_plain = 0.0
    for start in np.arange(1e-6, 22e-6, 0.2e-6):
        regressed = signals.window_errors_regressed(times, phase, target, nominal_wander, start, window, 2)
        plain = signals.window_errors_regressed(times, phase, target, np.zeros(len(times)), start, window, 2)
        worst_regressed = max(worst_regressed, max(abs(value) for value in regressed))
        worst_plain = max(worst_plain, max(abs(value) for value in plain))
    print(f"{worst_regressed:.1f} ppm with the regressor, {worst_plain:.1f} ppm without")
    assert worst_regressed < 20.0
    assert worst_plain > 2 * worst_regressed


def test_regressed_windows_refuse_bad_input():
    times, phase, target, wander, _ = locked_phase([0.0], 100e-9)
    with pytest.raises(MeasureError, match="fewer than 8"):
        signals.window_errors_regressed(times, phase, target, wander, 4e-6, 20e-9, 1)
    with pytest.raises(MeasureError):
        signals.window_errors_regressed(times[:-1], phase, target, wander, 4e-6, 100e-9, 1)
    bad = phase.copy()
    bad[1100] = np.nan
    with pytest.raises(MeasureError):
        signals.window_errors_regressed(times, bad, target, wander, 4e-6, 100e-9, 1)


def test_phase_at_reference_edges():
    edges = np.arange(100) / 3.2e9
    assert signals.phase_at(edges, [0.0, 10 / 3.2e9, 10.5 / 3.2e9]) == pytest.approx([0.0, 10.0, 10.5])
    with pytest.raises(MeasureError):
        signals.phase_at(edges, [200 / 3.2e9])
