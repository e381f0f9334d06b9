# Edge, frequency, window and overlap measurements

import numpy as np
import pytest

from measure import signals
from measure.signals import MeasureError


def square(frequency, duty=0.5, cycles=20, points=400, delay=0.0, vdd=0.7):
    """A trapezoid clock with 10 ps edges, crossing mid-swing 5 ps after delay + k / frequency."""
    period = 1.0 / frequency
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    rise = 10e-12 / period
    value = np.clip(np.minimum(phase / rise, (duty - phase) / rise + 1.0), 0.0, 1.0) * vdd
    return time, value


def test_edges_of_a_sine_fall_on_known_times():
    print("sine at 2 GHz, crossings at 0 V")
    time = np.linspace(0, 5e-9, 20001)
    value = np.sin(2 * np.pi * 2e9 * time - 0.3)
    rises = signals.edges(time, value, 0.0, "rise")
    falls = signals.edges(time, value, 0.0, "fall")
    expected_rise = (0.3 / (2 * np.pi) + np.arange(10)) / 2e9
    np.testing.assert_allclose(rises[:9], expected_rise[:9], atol=1e-14)
    np.testing.assert_allclose(falls[:9] - rises[:9], 0.25e-9, atol=1e-14)


def test_rise_and_fall_are_not_swapped():
    print("clock with 30% duty: falls follow rises by 0.3 periods")
    time, value = square(1e9, duty=0.3, delay=0.1e-9)
    rises = signals.edges(time, value, 0.35, "rise")
    falls = signals.edges(time, value, 0.35, "fall")
    assert rises[0] == pytest.approx(0.1e-9 + 5e-12, abs=0.2e-12)
    assert np.mean(falls[:5] - rises[:5]) == pytest.approx(0.3e-9, abs=2e-12)


def test_frequency_of_known_clocks_and_factor_two():
    for frequency in (2.0e9, 3.2e9, 4.0e9):
        time, value = square(frequency, cycles=40)
        found = signals.frequency(signals.edges(time, value, 0.35))
        print(f"{frequency / 1e9} GHz clock measures {found / 1e9:.6f} GHz")
        assert found == pytest.approx(frequency, rel=1e-6)
    time, value = square(1.6e9, cycles=40)
    assert signals.frequency(signals.edges(time, value, 0.35)) != pytest.approx(3.2e9, rel=0.1)


def test_frequency_fit_ignores_symmetric_wander():
    print("edges of 3.2 GHz with +-5 ps alternating wander")
    period = 1 / 3.2e9
    times = np.arange(200) * period + 5e-12 * (-1.0) ** np.arange(200)
    # a first-to-last count would read 160 ppm here
    assert signals.ppm(signals.frequency(times), 3.2e9) == pytest.approx(0.0, abs=5.0)


def test_ppm_sign_and_size():
    assert signals.ppm(3.2e9 * (1 + 50e-6), 3.2e9) == pytest.approx(50.0, rel=1e-6)
    assert signals.ppm(3.2e9 * (1 - 50e-6), 3.2e9) == pytest.approx(-50.0, rel=1e-6)
    with pytest.raises(MeasureError):
        signals.ppm(3.2e9, 0.0)


def test_windows_measure_each_window_in_order():
    print("first window 3.2 GHz + 100 ppm, second 3.2 GHz - 40 ppm")
    fast = 3.2e9 * (1 + 100e-6)
    slow = 3.2e9 * (1 - 40e-6)
    first = np.arange(0, 200e-9, 1 / fast)
    second = first[-1] + np.arange(1, 700) / slow
    times = np.concatenate([first, second[second < 400e-9]])
    errors = signals.window_errors(times, 3.2e9, 0.0, 200e-9, 2)
    assert errors[0] == pytest.approx(100.0, abs=1.0)
    assert errors[1] == pytest.approx(-40.0, abs=1.0)
    assert signals.worst(errors) == pytest.approx(100.0, abs=1.0)


def test_windows_without_edges_fail():
    times = np.arange(0, 100e-9, 1 / 3.2e9)
    with pytest.raises(MeasureError, match="too few edges"):
        signals.window_errors(times, 3.2e9, 0.0, 100e-9, 2)


def test_worst_keeps_sign_in_either_order():
    assert signals.worst([12.0, -30.0]) == -30.0
    assert signals.worst([-30.0, 12.0]) == -30.0
    assert signals.worst([30.0, -12.0]) == 30.0
    assert signals.worst([-12.0, 30.0]) == 30.0
    with pytest.raises(MeasureError):
        signals.worst([])


def test_band_overlap_matches_design_review_case():
    print("span 1.33x over bottom steps of 1.27x leaves 4.7% overlap")
    bottoms = [1.8e9 * 1.27 ** k for k in range(4)]
    bands = [(b, 1.33 * b) for b in bottoms]
    overlaps = signals.band_overlap(bands, low=1e9, high=10e9)
    assert [code for code, _ in overlaps] == [0, 1, 2]
    for _, value in overlaps:
        assert value == pytest.approx((1.33 / 1.27 - 1) * 100, abs=1e-9)


def test_band_overlap_picks_the_gap_whatever_its_place():
    good, gap = (2.0e9, 2.8e9), (2.9e9, 3.9e9)
    low = signals.band_overlap([(1.5e9, 2.1e9), good, gap])
    assert min(value for _, value in low) == pytest.approx((2.8 / 2.9 - 1) * 100)
    high = signals.band_overlap([(1.5e9, 2.1e9), (2.0e9, 3.0e9), (2.8e9, 3.9e9)])
    assert min(value for _, value in high) == pytest.approx((2.1 / 2.0 - 1) * 100)


def test_band_overlap_ignores_pairs_outside_the_range():
    bands = [(1.0e9, 1.3e9), (1.2e9, 1.6e9), (1.5e9, 2.2e9), (2.0e9, 4.5e9)]
    codes = [code for code, _ in signals.band_overlap(bands)]
    assert codes == [2]


def test_band_overlap_refuses_bad_tables():
    with pytest.raises(MeasureError):
        signals.band_overlap([(2.0e9, 2.5e9)])
    with pytest.raises(MeasureError, match="does not start above"):
        signals.band_overlap([(2.0e9, 2.8e9), (1.9e9, 2.5e9)])
    with pytest.raises(MeasureError):
        signals.band_overlap([(2.5e9, 2.0e9), (2.6e9, 3.0e9)])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        signals.edges(time, value, 0.35)


def test_unknown_edge_name_fails():
    with pytest.raises(MeasureError):
        signals.edges([0, 1], [0, 1], 0.5, "up")


def test_cycle_frequency_follows_a_frequency_step():
    print("3.2 GHz for 40 ns, then 3.3 GHz; 250 MHz reference")
    first = np.arange(0, 40e-9, 1 / 3.2e9)
    second = first[-1] + np.arange(1, 200) / 3.3e9
    edges = np.concatenate([first, second[second < 80e-9]])
    reference = np.arange(0, 80e-9, 4e-9) + 1e-9
    times, values = signals.cycle_frequency(edges, reference)
    assert values[times < 35e-9] == pytest.approx(3.2e9, rel=1e-4)
    assert values[times > 45e-9] == pytest.approx(3.3e9, rel=1e-4)


def test_window_frequency_and_settling():
    print("frequency error of 500 ppm decaying to zero by 100 ns")
    target = 3.2e9
    times = np.arange(0, 400e-9, 1 / target)
    error = np.where(times < 100e-9, 500e-6 * (1 - times / 100e-9), 0.0)
    edges = np.cumsum(np.diff(times, prepend=0) / (1 + error))
    centres = np.arange(20e-9, 380e-9, 4e-9)
    middles, fits = signals.window_frequency(edges, centres, 10e-9)
    ppm = signals.ppm(fits, target)
    settle = signals.settling_time(middles, ppm, 0.0, 100.0)
    assert settle == pytest.approx(80e-9, abs=5e-9)
    assert signals.settling_time(middles, ppm, 0.0, 1000.0) == 0.0


def test_settling_that_never_ends_fails():
    with pytest.raises(MeasureError, match="still outside"):
        signals.settling_time([1, 2, 3], [10, 200, 300], 0.0, 100.0)
    with pytest.raises(MeasureError, match="after the step"):
        signals.settling_time([1, 2, 3], [10, 20, 30], 5.0, 100.0)


def test_cycle_frequency_without_overlap_fails():
    with pytest.raises(MeasureError):
        signals.cycle_frequency(np.arange(0, 10e-9, 1e-9 / 3.2), [20e-9, 24e-9])


def test_grid_offsets_of_a_known_pattern():
    print("five divider edges 4 ns apart with offsets 0, +100, -200, +300, +50 ps")
    pattern = np.array([0.0, 100e-12, -200e-12, 300e-12, 50e-12])
    edges = 7.3e-9 + np.arange(5) * 4e-9 + pattern
    offsets = signals.grid_offsets(edges, 4e-9)
    np.testing.assert_allclose(offsets, pattern, atol=1e-16)
    assert offsets.mean() == pytest.approx(50e-12, abs=1e-16)
    print("a grid of twice the period is refused, and the sign of a lag is kept")
    with pytest.raises(MeasureError, match="one a period"):
        signals.grid_offsets(edges, 8e-9)
    late = signals.grid_offsets(7.3e-9 + np.arange(5) * 4e-9 + np.arange(5) * 10e-12, 4e-9)
    assert late[-1] == pytest.approx(40e-12, abs=1e-16)


def test_grid_offsets_refuse_missing_and_garbled_edges():
    print("a missing edge, a doubled edge, NaN and a single edge all fail")
    with pytest.raises(MeasureError, match="one a period"):
        signals.grid_offsets([0.0, 4e-9, 12e-9], 4e-9)
    with pytest.raises(MeasureError, match="one a period"):
        signals.grid_offsets([0.0, 4e-9, 4.1e-9], 4e-9)
    with pytest.raises(MeasureError, match="NaN"):
        signals.grid_offsets([0.0, float("nan"), 8e-9], 4e-9)
    with pytest.raises(MeasureError, match="two edges"):
        signals.grid_offsets([1e-9], 4e-9)


def test_cycle_counts_of_a_known_divider_pattern():
    print("a 3.2 GHz clock divided by 11, 14, 13, 13, 13, with the divider 30 ps after each clock edge")
    clock = 1e-9 + np.arange(200) / 3.2e9
    pattern = [11, 14, 13, 13, 13, 11, 14]
    divider = clock[np.cumsum([3] + pattern)] + 30e-12
    np.testing.assert_array_equal(signals.cycle_counts(clock, divider, 4, 31), pattern)
    print("the clock at half the rate counts half as many cycles, which here are not whole")
    with pytest.raises(MeasureError, match="not whole"):
        signals.cycle_counts(clock[::2], divider, 4, 31)


def test_cycle_counts_refuse_out_of_range_and_garbled_input():
    clock = np.arange(100) * 1e-9
    print("a period of 3 cycles is below the divider's range")
    with pytest.raises(MeasureError, match="4 to 31"):
        signals.cycle_counts(clock, clock[[10, 13, 20]], 4, 31)
    print("a divider edge half-way between clock edges is not a whole count")
    with pytest.raises(MeasureError, match="not whole"):
        signals.cycle_counts(clock, np.array([10e-9, 22.5e-9, 35e-9]), 4, 31)
    print("one divider edge, or one outside the clock train, fails")
    with pytest.raises(MeasureError):
        signals.cycle_counts(clock, np.array([10e-9]), 4, 31)
    with pytest.raises(MeasureError, match="outside"):
        signals.cycle_counts(clock, np.array([10e-9, 200e-9]), 4, 31)


def pattern_phase(error_ppm, pattern, cycles=40, target=3.2e9, reference=250e6):
    """Output phase at reference edges: a frequency error and a repeating wander in cycles."""
    times = 5e-9 + np.arange(cycles) / reference
    wander = np.array(pattern)[np.arange(cycles) % len(pattern)]
    return times, target * (1 + error_ppm * 1e-6) * times + wander


def test_pattern_period_of_known_sequences():
    print("11 14 13 13 13 repeats every 5; a constant every 1; a run of 7 then a change does not repeat")
    assert signals.pattern_period([11, 14, 13, 13, 13] * 3) == 5
    assert signals.pattern_period([13, 13, 13, 11, 14, 13, 13, 13, 11, 14, 13]) == 5
    assert signals.pattern_period([12] * 6) == 1
    with pytest.raises(MeasureError, match="do not repeat"):
        signals.pattern_period([11, 12, 11, 13, 13, 13, 11, 14, 13, 13])
    with pytest.raises(MeasureError, match="at least two"):
        signals.pattern_period([12])


def test_pattern_windows_give_known_errors_in_both_orders():
    pattern = [0.0, -1.8, -1.6, -1.4, -1.2]
    for error_ppm in (+50.0, -30.0):
        print(f"{error_ppm:+.0f} ppm with a 1.8-cycle wander of period 5")
        times, phase = pattern_phase(error_ppm, pattern)
        errors = signals.window_errors_pattern(times, phase, 3.2e9, 5, times[0], 40e-9, 2)
        np.testing.assert_allclose(errors, [error_ppm, error_ppm], atol=0.01)
    print("a first window at +80 ppm and a second at -40 ppm come back in order, worst -40 is not picked over +80")
    times, phase = pattern_phase(80.0, pattern)
    late = times >= times[0] + 40e-9
    phase[late] += 3.2e9 * (-120e-6) * (times[late] - times[0] - 40e-9)
    errors = signals.window_errors_pattern(times, phase, 3.2e9, 5, times[0], 40e-9, 2)
    np.testing.assert_allclose(errors, [80.0, -40.0], atol=0.01)
    assert signals.worst(errors) == pytest.approx(80.0, abs=0.01)
    print("a plain fit of the same wander is off by far more than 20 ppm")
    times, phase = pattern_phase(0.0, pattern)
    inside = times < times[0] + 40e-9
    slope = np.polyfit(times[inside], phase[inside], 1)[0]
    assert abs(signals.ppm(slope, 3.2e9)) > 1000


def test_pattern_windows_remove_the_loop_wander_of_the_modulator():
    from model import linear_loop
    print("N = 12.8 pattern through the plan's linear loop, two 40 ns windows after 280 cycles: under 20 ppm")
    print("(the model starts on the ideal ramp, 0.6 cycles off the pattern's mean, and settles from that first)")
    ratios = np.array([11, 14, 13, 13, 13] * 60)
    wander = linear_loop.vco_wander(ratios, 250e6)
    times = np.arange(len(ratios)) / 250e6
    phase = 3.2e9 * times + wander
    start = times[280 - 1]
    errors = signals.window_errors_pattern(times, phase, 3.2e9, 5, start, 40e-9, 2)
    assert max(abs(error) for error in errors) < 20


def test_pattern_windows_refuse_short_and_garbled_input():
    times, phase = pattern_phase(0.0, [0.0, -1.8, -1.6, -1.4, -1.2], cycles=12)
    print("a window holding the pattern less than twice fails")
    with pytest.raises(MeasureError, match="less than twice"):
        signals.window_errors_pattern(times, phase, 3.2e9, 5, times[0], 30e-9, 1)
    print("a missing reference edge, NaN and unequal lengths fail")
    with pytest.raises(MeasureError, match="consecutive"):
        signals.window_errors_pattern(np.delete(times, 4), np.delete(phase, 4), 3.2e9, 5, times[0], 40e-9, 1)
    bad = phase.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        signals.window_errors_pattern(times, bad, 3.2e9, 5, times[0], 40e-9, 1)
    with pytest.raises(MeasureError, match="equal-length"):
        signals.window_errors_pattern(times, phase[:-1], 3.2e9, 5, times[0], 40e-9, 1)


def test_phase_windows_give_known_errors_in_both_orders():
    times = np.arange(60) / 250e6
    for first, second in ((+50.0, -30.0), (-30.0, +50.0)):
        print(f"a ring {first:+.0f} ppm off for 20 cycles, then {second:+.0f} ppm")
        rate = np.where(times < 20 / 250e6, first, second) * 1e-6 * 3.2e9
        phase = 3.2e9 * times + np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(times))])
        errors = signals.window_errors_phase(times, phase, 3.2e9, times[0], 80e-9, 2)
        np.testing.assert_allclose(errors, [first, second], atol=0.5)
        assert signals.worst(errors) == pytest.approx(first if abs(first) > abs(second) else second, abs=0.5)
    print("half the target frequency reads -500000 ppm, twice reads +1000000 ppm")
    for scale, expected in ((0.5, -5e5), (2.0, 1e6)):
        assert signals.window_errors_phase(times, 3.2e9 * scale * times, 3.2e9, 0.0, 80e-9, 1)[0] == \
            pytest.approx(expected)


def test_phase_windows_refuse_short_and_garbled_input():
    times = np.arange(30) / 250e6
    phase = 3.2e9 * times
    print("a window past the samples, NaN, unequal lengths and falling times fail")
    with pytest.raises(MeasureError, match="too few"):
        signals.window_errors_phase(times, phase, 3.2e9, times[0], 80e-9, 2)
    bad = phase.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        signals.window_errors_phase(times, bad, 3.2e9, times[0], 40e-9, 1)
    with pytest.raises(MeasureError, match="equal-length"):
        signals.window_errors_phase(times, phase[:-1], 3.2e9, times[0], 40e-9, 1)
    with pytest.raises(MeasureError, match="increase"):
        signals.window_errors_phase(times[::-1], phase, 3.2e9, times[0], 40e-9, 1)


def test_step_error_is_the_largest_difference_over_the_measured_peak():
    measured = np.array([0.0, 10.0, 20.0, 15.0, 5.0])
    print("a model 2 low at the peak reads 10%; a model at half the answer reads 50%; twice reads 100%")
    assert signals.step_error_pct(measured, measured - np.array([0, 0, 2, 0, 0])) == pytest.approx(10.0)
    assert signals.step_error_pct(measured, measured / 2) == pytest.approx(50.0)
    assert signals.step_error_pct(measured, measured * 2) == pytest.approx(100.0)
    print("a model of the wrong sign reads 200%; the measured answer sets the scale, not the model")
    assert signals.step_error_pct(measured, -measured) == pytest.approx(200.0)
    assert signals.step_error_pct(measured * 2, measured) == pytest.approx(50.0)
    print("the worse of the phase and vx comparisons is taken whichever comes first")
    phase = signals.step_error_pct(measured, measured * 1.05)
    vx = signals.step_error_pct(-measured, -measured * 1.3)
    assert max(phase, vx) == pytest.approx(30.0) and max(vx, phase) == pytest.approx(30.0)


def test_step_error_refuses_garbled_answers():
    print("unequal lengths, NaN, a single sample and an all-zero measured answer fail")
    with pytest.raises(MeasureError, match="equal-length"):
        signals.step_error_pct([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(MeasureError, match="NaN"):
        signals.step_error_pct([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(MeasureError, match="equal-length"):
        signals.step_error_pct([1.0], [1.0])
    with pytest.raises(MeasureError, match="zero"):
        signals.step_error_pct([0.0, 0.0], [1.0, 2.0])


def test_following_takes_the_next_time_after_each():
    rising = np.array([1.0, 5.0, 9.0])
    falling = np.array([0.5, 3.0, 7.0, 11.0])
    print("falling edges 2 after each rising edge, one before the first ignored")
    np.testing.assert_allclose(signals.following(rising, falling, 2.5), [3.0, 7.0, 11.0])
    print("a time equal to a rising edge is not after it")
    np.testing.assert_allclose(signals.following([3.0], falling, 5.0), [7.0])
    print("unequal offsets each give their own next time")
    np.testing.assert_allclose(signals.following([1.0, 2.0], [1.5, 2.9], 1.0), [1.5, 2.9])


def test_following_refuses_missing_or_garbled_times():
    with pytest.raises(signals.MeasureError, match="no later time"):
        signals.following([1.0, 12.0], [3.0, 7.0, 11.0], 3.0)
    with pytest.raises(signals.MeasureError, match="more than"):
        signals.following([1.0], [4.0], 2.0)
    with pytest.raises(signals.MeasureError, match="increase"):
        signals.following([1.0], [4.0, 3.0], 5.0)
    with pytest.raises(signals.MeasureError, match="NaN"):
        signals.following([np.nan], [4.0], 5.0)
    with pytest.raises(signals.MeasureError):
        signals.following([], [4.0], 5.0)
