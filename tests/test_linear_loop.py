# Modulator wander through the linear loop

import numpy as np
import pytest

from measure import signals
from measure.signals import MeasureError
from model import linear_loop, spur

from mash_textbook import mash111

REFERENCE_HZ = 250e6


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


# Open-loop gain, bandwidth and phase margin

def test_plan_loop_gives_its_bandwidth_and_margin():
    print("plan loop: R1 3.0k, C1 16p, C2 1.8p, R2 4k, C3 0.8p, 40 uA, alpha 0.75, 1.0 per volt")
    figures = linear_loop.loop_figures(linear_loop.NOMINAL, REFERENCE_HZ)
    print(f"{figures['bandwidth_hz'] / 1e6:.3f} MHz, {figures['margin_deg']:.2f} degrees, "
          f"closed loop {figures['closed_hz'] / 1e6:.2f} MHz")
    assert figures["bandwidth_hz"] == pytest.approx(4.1e6, rel=0.02)
    assert figures["margin_deg"] == pytest.approx(61.0, abs=1.0)
    assert figures["closed_hz"] > figures["bandwidth_hz"]


def test_main_pump_alone_has_the_plan_margin():
    print("plan loop with the auxiliary pump off: about 35 degrees")
    _, margin = linear_loop.unity_gain(dict(linear_loop.NOMINAL, alpha=0.0), REFERENCE_HZ)
    assert margin == pytest.approx(35.0, abs=1.5)


def single_pump(ratio=13.93, reference_hz=REFERENCE_HZ):
    """A second-order single-pump loop whose crossover sits at the geometric mean of zero and pole.

    With tau_z / tau_p = (2 + sqrt 3)^2 the margin there is exactly 60 degrees,
    less the half-period sampling delay."""
    r1, c1 = 10e3, 100e-12
    c2 = c1 / (ratio - 1)
    tau_z, tau_p = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    crossover = 1 / np.sqrt(tau_z * tau_p)
    kvco_over_n = reference_hz * 1.0
    current = crossover ** 2 * (c1 + c2) / (np.sqrt(ratio) * kvco_over_n)
    values = dict(icp=current, alpha=0.0, r1=r1, c1=c1, c2=c2, r2=4e3, c3=0.0, kvco_per_volt=1.0)
    return values, crossover


def test_single_pump_known_answer():
    values, crossover = single_pump()
    delay = np.degrees(crossover / (2 * REFERENCE_HZ))
    print(f"crossover {crossover / 2 / np.pi / 1e3:.1f} kHz, margin 60 less {delay:.2f} degrees of sampling delay")
    bandwidth, margin = linear_loop.unity_gain(values, REFERENCE_HZ)
    assert bandwidth == pytest.approx(crossover / (2 * np.pi), rel=1e-4)
    assert margin == pytest.approx(60.0 - delay, abs=0.05)


def test_doubled_gain_moves_the_crossover():
    values, crossover = single_pump()
    bandwidth, _ = linear_loop.unity_gain(dict(values, icp=2 * values["icp"]), REFERENCE_HZ)
    assert bandwidth > 1.3 * crossover / (2 * np.pi)


def test_second_order_closed_loop_bandwidth():
    print("type-2 loop with zeta = 0.707 and no delay: -3 dB at 2.058 omega_n")
    reference_hz = 1e12
    c1, omega_n, zeta = 100e-12, 2 * np.pi * 1e6, 0.7071
    values = dict(icp=omega_n ** 2 * c1 / reference_hz, alpha=0.0, r1=2 * zeta / (omega_n * c1), c1=c1,
                  c2=1e-21, r2=1.0, c3=0.0, kvco_per_volt=1.0)
    expected = omega_n * np.sqrt(2 + np.sqrt(5)) / (2 * np.pi)
    assert linear_loop.closed_loop_bandwidth(values, reference_hz) == pytest.approx(expected, rel=2e-3)


def test_auxiliary_pump_subtracts_from_the_integral_path():
    print("below the zero the gain is (1 - alpha) I K / (s^2 (C1 + C2 + C3))")
    frequency = 1e3
    s = 2j * np.pi * frequency
    gain = linear_loop.open_loop(frequency, linear_loop.NOMINAL, REFERENCE_HZ)
    scale = 40e-6 * REFERENCE_HZ / (abs(s) ** 2 * (16e-12 + 1.8e-12 + 0.8e-12))
    assert abs(gain) / scale == pytest.approx(0.25, rel=0.01)
    explicit = linear_loop.open_loop(frequency, dict(linear_loop.NOMINAL, i_aux=30e-6, alpha=0.1), REFERENCE_HZ)
    assert explicit == pytest.approx(gain, rel=1e-9)


def test_loop_refuses_bad_values():
    with pytest.raises(linear_loop.LoopError):
        linear_loop.unity_gain(dict(linear_loop.NOMINAL, c1=-16e-12), REFERENCE_HZ)
    with pytest.raises(linear_loop.LoopError):
        linear_loop.unity_gain(dict(linear_loop.NOMINAL, icp=float("nan")), REFERENCE_HZ)
    with pytest.raises(linear_loop.LoopError):
        linear_loop.unity_gain(dict(linear_loop.NOMINAL, kvco_per_volt=0.0), REFERENCE_HZ)
    with pytest.raises(KeyError):
        linear_loop.unity_gain({key: value for key, value in linear_loop.NOMINAL.items() if key != "r2"},
                               REFERENCE_HZ)


# Fractional spurs

LOOP = {"r1": 3e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4e3, "c3": 0.8e-12, "main_up": 40e-6, "main_dn": 40e-6,
        "aux_up": 30e-6, "aux_dn": 30e-6, "kvco_per_volt": 1.0, "reset_s": 0.0}


def test_textbook_mash_matches_its_fraction():
    offsets = mash111(3 << 17, 52429)
    period = offsets[1 << 17:2 << 17]
    assert period.sum() == 2 * 52429
    assert np.array_equal(period, offsets[2 << 17:])
    assert offsets.min() >= -3 and offsets.max() <= 4
    assert list(mash111(10, 52429)) == [0, 3, -1, 1, 1, 0, 3, -1, 1, 1]
    with pytest.raises(ValueError):
        mash111(10, 1 << 16)


def test_matched_pumps_give_the_linear_loop():
    print("equal up and down currents and no reset overlap: the linear loop's wander")
    ratios = 12 + mash111(3000, 52429)
    linear = linear_loop.vco_wander(ratios, REFERENCE_HZ)
    assert spur.phase_sequence(ratios, LOOP, REFERENCE_HZ) == pytest.approx(linear, abs=1e-12)


@pytest.mark.parametrize("order", [(5, 40), (40, 5)])
def test_largest_spur_of_two_tones_in_both_orders(order):
    count = 4096
    index = np.arange(count)
    amplitudes = {5: 1e-3, 40: 3e-3}
    phase = sum(amplitudes[k] * np.sin(2 * np.pi * k * index / count) for k in order)
    level, bin_index = spur.largest_spur(phase)
    assert bin_index == 40
    assert level == pytest.approx(20 * np.log10(np.pi * 3e-3), abs=0.01)


def test_pump_mismatch_raises_the_spur():
    warm = 8000
    ratios, mean = 12 + mash111(warm + (1 << 17), 52429), 12 + 52429 / 65536
    matched, _ = spur.fractional_spur(dict(LOOP, reset_s=60e-12), REFERENCE_HZ, ratios, mean, warm)
    mismatched, _ = spur.fractional_spur(dict(LOOP, reset_s=60e-12, main_up=44e-6, main_dn=36e-6),
                                         REFERENCE_HZ, ratios, mean, warm)
    print(f"matched {matched:.1f} dBc, up 10% high and down 10% low {mismatched:.1f} dBc")
    assert mismatched > matched + 6


def test_fractional_spur_reads_the_span_after_warm_up(monkeypatch):
    print("a phase line at bin 40 of a 4096-cycle span after 100 warm cycles")
    warm, span = 100, 4096
    line = 3e-3 * np.sin(2 * np.pi * 40 * np.arange(span) / span)
    monkeypatch.setattr(spur, "phase_sequence",
                        lambda ratios, loop, reference_hz, mean: np.concatenate([np.full(warm, 1.0), line]))
    level, offset = spur.fractional_spur(LOOP, REFERENCE_HZ, np.full(warm + span, 13), 13.0, warm)
    assert offset == pytest.approx(40 * REFERENCE_HZ / span)
    assert level == pytest.approx(20 * np.log10(np.pi * 3e-3), abs=0.01)


def test_spur_refuses_bad_input():
    with pytest.raises(spur.SpurError):
        spur.phase_sequence([12], LOOP, REFERENCE_HZ)
    with pytest.raises(spur.SpurError):
        spur.phase_sequence([12, 13], dict(LOOP, c1=-1e-12), REFERENCE_HZ)
    with pytest.raises(spur.SpurError):
        spur.phase_sequence([12, 13], {key: value for key, value in LOOP.items() if key != "aux_dn"}, REFERENCE_HZ)
    with pytest.raises(spur.SpurError):
        spur.largest_spur(np.full(64, np.nan))
    with pytest.raises(spur.SpurError):
        spur.largest_spur(np.zeros(64))
    with pytest.raises(spur.SpurError):
        spur.fractional_spur(LOOP, REFERENCE_HZ, 12 + mash111(100, 52429), 12.8, 90)
