# Reference spur measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spur  # noqa: E402
from measure import spectrum  # noqa: E402
from measure.signals import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
F_REF = 250e6


def ripple(amplitudes, drift=0.0, level=0.36, cycles=3, points=6001, phase=0.3):
    time = np.linspace(0, cycles * PERIOD, points)
    value = level + drift * time
    for harmonic, amplitude in enumerate(amplitudes, 1):
        value = value + amplitude * np.sin(2 * np.pi * harmonic * time / PERIOD + phase * harmonic)
    return time, value


# Ripple harmonics

def test_sine_ripple_amplitude_with_drift_removed():
    print("36 uV at 250 MHz and 9 uV at 500 MHz on a drift of 20 uV a cycle")
    time, value = ripple([36e-6, 9e-6], drift=20e-6 / PERIOD)
    amplitudes, slope, residual = spectrum.harmonics(time, value, PERIOD, 4e-9, 2, 5)
    print("amplitudes (uV):", amplitudes * 1e6, "slope (uV a cycle):", slope * PERIOD * 1e6)
    assert amplitudes[0] == pytest.approx(36e-6, rel=1e-3)
    assert amplitudes[1] == pytest.approx(9e-6, rel=1e-3)
    assert amplitudes[2:] == pytest.approx([0, 0, 0], abs=0.05e-6)
    assert slope * PERIOD == pytest.approx(20e-6, rel=1e-3)
    assert residual < 0.05e-6


def test_harmonics_are_not_swapped():
    print("5 uV at the fundamental and 30 uV at the third harmonic")
    time, value = ripple([5e-6, 0.0, 30e-6])
    amplitudes, _, _ = spectrum.harmonics(time, value, PERIOD, 0.0, 2, 4)
    assert amplitudes[0] == pytest.approx(5e-6, rel=2e-3)
    assert amplitudes[2] == pytest.approx(30e-6, rel=1e-3)
    assert amplitudes[1] < 0.05e-6


def test_harmonic_window_outside_the_run_fails():
    time, value = ripple([36e-6], cycles=2)
    with pytest.raises(MeasureError, match="outside the run"):
        spectrum.harmonics(time, value, PERIOD, 4e-9, 2, 5)


def test_harmonics_refuse_garbled_samples():
    time, value = ripple([36e-6])
    value[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        spectrum.harmonics(time, value, PERIOD, 0.0, 2, 5)
    with pytest.raises(MeasureError, match="equal-length"):
        spectrum.harmonics(time, value[:-1], PERIOD, 0.0, 2, 5)
    with pytest.raises(MeasureError, match="too few"):
        spectrum.harmonics(np.linspace(0, 8e-9, 9), np.zeros(9), PERIOD, 0.0, 2, 10)
    with pytest.raises(MeasureError, match="whole cycles"):
        spectrum.harmonics(*ripple([36e-6]), PERIOD, 0.0, 1.5, 5)


# Spurs from narrow-band FM

def test_spur_by_hand():
    """3.25 GHz/V with 31.5 uV at 250 MHz: 20 log10(3.25e9 x 31.5e-6 / 5e8) = -73.78 dBc."""
    levels = spectrum.spur_dbc(3.25e9, [31.5e-6], F_REF)
    print("spur:", levels)
    assert levels[0] == pytest.approx(-73.776, abs=0.005)


def test_twice_the_gain_raises_the_spur_by_six_db():
    once = spectrum.spur_dbc(3.25e9, [31.5e-6, 8e-6], F_REF)
    twice = spectrum.spur_dbc(6.5e9, [31.5e-6, 8e-6], F_REF)
    assert twice - once == pytest.approx([6.0206, 6.0206], abs=1e-3)


def test_the_harmonic_number_divides_the_deviation():
    """The same ripple at 500 MHz gives half the modulation index, 6 dB less."""
    levels = spectrum.spur_dbc(3.25e9, [31.5e-6, 31.5e-6], F_REF)
    assert levels[0] - levels[1] == pytest.approx(6.0206, abs=1e-3)


def test_spur_refuses_bad_inputs():
    with pytest.raises(MeasureError, match="K_VCO"):
        spectrum.spur_dbc(-3.25e9, [31.5e-6], F_REF)
    with pytest.raises(MeasureError, match="positive"):
        spectrum.spur_dbc(3.25e9, [0.0], F_REF)
    with pytest.raises(MeasureError, match="no ripple"):
        spectrum.spur_dbc(3.25e9, [], F_REF)
    with pytest.raises(MeasureError, match="reference"):
        spectrum.spur_dbc(3.25e9, [31.5e-6], 0.0)


def test_largest_in_both_orders():
    assert spectrum.largest([-71.8, -89.3, -99.6]) == (1, -71.8)
    assert spectrum.largest([-99.6, -89.3, -71.8]) == (3, -71.8)
    with pytest.raises(MeasureError):
        spectrum.largest([])
    with pytest.raises(MeasureError):
        spectrum.largest([-70.0, float("nan")])


# Charge a cycle and the balance

def pulses(width, current, cycles=3, first=1e-9, points=40001):
    time = np.linspace(0, cycles * PERIOD, points)
    value = np.zeros_like(time)
    for cycle in range(cycles):
        start = first + cycle * PERIOD
        value[(time >= start) & (time < start + width)] = current
    return time, value


def test_charge_of_each_cycle():
    print("40 uA for 50 ps a cycle is 2 fC a cycle")
    time, current = pulses(50e-12, 40e-6)
    edges = 1e-9 + PERIOD * np.arange(3)
    charges = spectrum.cycle_charges(time, current, edges, PERIOD, 0.5e-9)
    print("charges (aC):", charges * 1e18)
    assert charges == pytest.approx([2e-15] * 3, rel=2e-3)


def test_charge_sign_follows_the_current():
    time, current = pulses(50e-12, -30e-6)
    charges = spectrum.cycle_charges(time, current, [5e-9], PERIOD)
    assert charges[0] == pytest.approx(-1.5e-15, rel=2e-3)


def test_charge_window_outside_the_run_fails():
    time, current = pulses(50e-12, 40e-6)
    with pytest.raises(MeasureError, match="inside the run"):
        spectrum.cycle_charges(time, current, [11e-9], PERIOD)
    with pytest.raises(MeasureError, match="inside the run"):
        spectrum.cycle_charges(time, current, [1e-9], PERIOD, begin=2e-9)


def test_balance_from_two_points():
    """289 aC at 0 ps and -21 aC at -26 ps: 11.92 aC/ps, and the balance 21/11.92 = 1.76 ps later than -26 ps."""
    offset, slope = spectrum.balance_offset([(0.0, 289e-18), (-26e-12, -21e-18)])
    assert offset == pytest.approx(-24.239e-12, abs=0.005e-12)
    assert slope == pytest.approx(11.923e-6, rel=1e-3)


def test_balance_uses_the_points_of_least_charge():
    points = [(0.0, 289e-18), (-26e-12, -21e-18), (-23.5e-12, 3e-18)]
    offset, slope = spectrum.balance_offset(points)
    assert offset == pytest.approx(-23.5e-12 - 3e-18 / slope, abs=1e-16)
    assert slope == pytest.approx(24e-18 / 2.5e-12, rel=1e-6)
    assert spectrum.balance_offset(points[::-1]) == pytest.approx((offset, slope))


def test_balance_skips_a_point_too_near_the_best():
    points = [(0.0, 289e-18), (-26.15e-12, -2e-18), (-26.19e-12, -28e-18)]
    _, slope = spectrum.balance_offset(points)
    assert slope == pytest.approx(291e-18 / 26.15e-12, rel=1e-6)


def test_a_falling_charge_line_is_a_swapped_sign():
    with pytest.raises(MeasureError, match="does not rise"):
        spectrum.balance_offset([(0.0, -289e-18), (-26e-12, 21e-18)])
    with pytest.raises(MeasureError, match="two points"):
        spectrum.balance_offset([(0.0, 1e-18)])
    with pytest.raises(MeasureError, match="apart"):
        spectrum.balance_offset([(0.0, 1e-18), (0.5e-12, 2e-18)])


# Ring measurements of the bench

def ring_wave(periods, start=0.0, vdd=0.7, points_per_period=200):
    edges = start + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.linspace(edges[0], edges[-1], points_per_period * len(periods) + 1)
    phase = np.interp(time, edges, np.arange(len(edges)))
    return time, vdd / 2 * (1 - np.cos(2 * np.pi * phase))


def test_window_frequency_takes_even_periods():
    print("periods alternating 300 and 306 ps: the even average is 303 ps")
    time, value = ring_wave([300e-12, 306e-12] * 4)
    found = spur.window_frequency(time, value, 0.35, 0.0, time[-1])
    assert found == pytest.approx(1 / 303e-12, rel=1e-4)


def test_window_without_a_whole_period_is_none():
    time, value = ring_wave([300e-12] * 4)
    assert spur.window_frequency(time, value, 0.35, 0.1e-9, 0.3e-9) is None


def test_window_frequency_refuses_disagreeing_edges():
    print("rising edges every 300 ps, falling edges every 340 ps")
    rises = 300e-12 * np.arange(8)
    falls = rises + 100e-12 + 40e-12 * np.arange(8)
    time = np.linspace(0, 2.5e-9, 25001)
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value[(time >= rise) & (time < fall)] = 0.7
    with pytest.raises(MeasureError, match="disagree"):
        spur.window_frequency(time, value, 0.35, 0.01e-9, 2.4e-9)


def searcher(frequencies):
    probed = []

    def measure(band):
        probed.append(band)
        return frequencies[band]
    return measure, probed


def test_band_search_halves_the_codes():
    bands = [None, None, 2.17e9, 2.39e9, 2.83e9, 3.19e9, 3.79e9, 4.46e9]
    for target, band, probes in ((3.25e9, 5, [4, 6, 5]), (3.60e9, 6, [4, 6, 5]), (4.2e9, 7, [4, 6, 7]),
                                 (2.5e9, 3, [4, 2, 3])):
        measure, probed = searcher(bands)
        found, measured = spur.band_search(measure, target, 2.3e9)
        print(f"target {target / 1e9} GHz: band {found}, probes {probed}")
        assert found == band
        assert probed == probes
        assert set(measured) == set(probes)


def test_band_search_picks_the_nearer_of_the_bracket_either_way():
    measure, _ = searcher([1.0e9, 1.2e9, 1.4e9, 1.6e9, 3.0e9, 3.3e9, 3.8e9, 4.4e9])
    assert spur.band_search(measure, 3.2e9, 2.0e9)[0] == 5
    measure, _ = searcher([1.0e9, 1.2e9, 1.4e9, 1.6e9, 3.0e9, 3.5e9, 3.8e9, 4.4e9])
    assert spur.band_search(measure, 3.2e9, 2.0e9)[0] == 4


def test_band_search_ends_at_either_end():
    measure, probed = searcher([3.3e9, 3.8e9, 4.4e9, 5.0e9, 5.7e9, 6.5e9, 7.4e9, 8.4e9])
    assert spur.band_search(measure, 3.25e9, 2.5e9)[0] == 0
    assert probed == [4, 2, 1, 0]
    measure, _ = searcher([1.0e9, 1.1e9, 1.2e9, 1.3e9, 1.4e9, 1.5e9, 1.6e9, 2.6e9])
    assert spur.band_search(measure, 3.25e9, 2.5e9)[0] == 7


def test_band_search_refuses_codes_that_do_not_rise():
    measure, _ = searcher([1.0e9, 1.2e9, 1.4e9, 1.6e9, 3.0e9, 3.3e9, 2.9e9, 4.4e9])
    with pytest.raises(spur.BenchError, match="do not rise"):
        spur.band_search(measure, 3.25e9, 2.5e9)


def test_band_search_refuses_an_unknown_band_that_might_be_nearer():
    measure, _ = searcher([None, None, None, None, None, None, 4.4e9, 5.0e9])
    with pytest.raises(spur.BenchError, match="might lie nearer"):
        spur.band_search(measure, 3.25e9, 2.5e9)
    measure, _ = searcher([None] * 8)
    with pytest.raises(spur.BenchError, match="no band near"):
        spur.band_search(measure, 3.25e9, 2.5e9)
    measure, _ = searcher([None, None, None, None, -1.0, None, 4.4e9, 5.0e9])
    with pytest.raises(spur.BenchError, match="frequency"):
        spur.band_search(measure, 3.25e9, 2.5e9)


def test_locked_level_and_kvco_by_hand():
    """3.2 GHz at 0.35 V and 3.4 GHz at 0.39 V: 5 GHz/V, 3.25 GHz at 0.35 + 0.04 ln(3.25/3.2)/ln(3.4/3.2)."""
    level = spur.locked_level(0.35, 3.2e9, 0.39, 3.4e9, 3.25e9)
    assert level == pytest.approx(0.35 + 0.04 * math.log(3.25 / 3.2) / math.log(3.4 / 3.2), abs=1e-9)
    assert spur.kvco(0.35, 3.2e9, 0.39, 3.4e9) == pytest.approx(5e9)
    with pytest.raises(spur.BenchError, match="does not speed up"):
        spur.kvco(0.39, 3.2e9, 0.35, 3.4e9)
    with pytest.raises(spur.BenchError, match="does not speed up"):
        spur.locked_level(0.35, 3.4e9, 0.39, 3.2e9, 3.25e9)


def test_gain_trim_follows_the_calibration_boundaries():
    """I_CPM R1 K_VCO/f of 0.12 lies between the boundaries of code 4, 0.1325 and 0.1187."""
    assert spur.gain_trim(1.0, 3e3) == 4
    assert spur.gain_trim(0.14 / 0.12, 3e3) == 3
    assert spur.gain_trim(0.14 * 1.116 ** 3.4 / 0.12, 3e3) == 0
    assert spur.gain_trim(0.14 * 1.116 ** 3.6 / 0.12, 3e3) is None
    assert spur.gain_trim(0.14 * 1.116 ** -4.4 / 0.12, 3e3) == 7
    assert spur.gain_trim(0.14 * 1.116 ** -4.6 / 0.12, 3e3) is None
    with pytest.raises(spur.BenchError):
        spur.gain_trim(-1.0, 3e3)


def test_trim_place_by_hand():
    """A gain of exactly 0.14 at trim 3 lies on the boundary between codes 3 and 4; one step more is a code lower."""
    assert spur.trim_place(0.14 / 0.12, 3e3) == pytest.approx(3.5, abs=1e-9)
    assert spur.trim_place(0.14 * 1.116 / 0.12, 3e3) == pytest.approx(2.5, abs=1e-9)
    assert spur.trim_place(0.14 / 0.12, 6e3) == pytest.approx(3.5 - math.log(2) / math.log(1.116), abs=1e-9)


def test_clamped_trim_inside_the_range_is_the_calibration_code():
    for place in (0.1, 3.7, 7.9):
        kvco = 0.14 * 1.116 ** (3.5 - place) / 0.12
        assert spur.clamped_trim(kvco, 3e3) == (spur.gain_trim(kvco, 3e3), pytest.approx(place), False)


def test_clamped_trim_beyond_either_end_takes_the_end_code_and_fails():
    """Past half a step beyond code 7 or code 0 the calibration fails, and the bench measures at that end code."""
    high_need = 0.14 * 1.116 ** (3.5 - 8.1) / 0.12
    low_need = 0.14 * 1.116 ** (3.5 + 0.1) / 0.12
    assert spur.clamped_trim(high_need, 3e3) == (7, pytest.approx(8.1), True)
    assert spur.clamped_trim(low_need, 3e3) == (0, pytest.approx(-0.1), True)
    assert spur.gain_trim(high_need, 3e3) is None and spur.gain_trim(low_need, 3e3) is None

    # ss with the passives at 0.8: 0.859 per volt, R1 2.4 kOhm, I_CPM R1 K_VCO/f 0.0825
    assert spur.clamped_trim(0.859, 2.4e3) == (7, pytest.approx(8.323, abs=1e-3), True)


def test_clamped_trim_refuses_a_garbled_gain():
    for kvco in (0.0, -0.9, math.nan, math.inf):
        with pytest.raises(spur.BenchError, match="positive and finite"):
            spur.clamped_trim(kvco, 3e3)
    with pytest.raises(spur.BenchError):
        spur.clamped_trim(0.9, -3e3)


def test_first_lag_steps_against_the_charge():
    assert spur.first_lag((0.0, 289e-18), 11.16e-6) == pytest.approx(-25.90e-12, abs=0.01e-12)
    assert spur.first_lag((0.0, -100e-18), 10e-6) == pytest.approx(10e-12)
    assert spur.first_lag((0.0, 1e-18), 10e-6) == pytest.approx(-spur.SMALLEST_STEP)
    assert spur.first_lag((0.0, 1e-15), 10e-6) == pytest.approx(-spur.LARGEST_STEP)


def test_main_charge_on_the_line_and_from_one_point():
    mains = [(0.0, 47e-18), (-26e-12, -1170e-18)]
    assert spur.main_charge_at(mains, -13e-12, 44.6e-6) == pytest.approx((47e-18 - 1170e-18) / 2)
    assert spur.main_charge_at(mains[:1], -26e-12, 44.6e-6) == pytest.approx(47e-18 - 44.6e-6 * 26e-12)


def test_pin_skew_pairs_each_reference_edge():
    time = np.linspace(0, 10e-9, 100001)
    reference = ((time % PERIOD) > 1e-9) & ((time % PERIOD) < 3e-9)
    divider = ((time % PERIOD) > 1.025e-9) & ((time % PERIOD) < 1.3e-9)
    data = {"time": time, "v(ref)": 0.7 * reference, "v(fdiv)": 0.7 * divider}
    skew = spur.pin_skew(data, 0.7)
    assert skew == pytest.approx([25e-12, 25e-12, 25e-12], abs=0.2e-12)
    data["v(fdiv)"] = 0.7 * (((time % PERIOD) > 2.5e-9) & ((time % PERIOD) < 2.8e-9))
    with pytest.raises(MeasureError, match="quarter period"):
        spur.pin_skew(data, 0.7)


# Netlist reading

def test_ring_input_devices_and_their_load():
    text = (CASES / "spur_leaves.spice").read_text()
    devices = spur.input_devices(text)
    assert [device[0] for device in devices] == ["Niring", "Noffset", "Nilim", "Nclamp", "Nvic"]
    assert devices[-1] == ("Nvic", "isum", "vctrl", "vdeg", "vss", "nmos_lvt nfin=64 l=40n")
    assert spur.held_nets(text) == ["isum", "vclamp", "vdeg"]
    load = spur.ring_load(text, {"isum": 0.44, "vclamp": 0.1, "vdeg": 0.12})
    print(load)
    assert "Nvic_load ring_isum vctrl ring_vdeg 0 nmos_lvt nfin=64 l=40n" in load
    assert "Niring_load iring iring 0 0 nmos_lvt nfin=4 l=40n" in load
    assert "vhold_isum ring_isum 0 0.440000" in load
    with pytest.raises(spur.BenchError, match="neither a port nor held"):
        spur.ring_load(text, {"isum": 0.44})
    assert spur.pump_diode(text) == "Nload_icp icp icp 0 0 nmos_lvt nfin=1 l=5120n m=1000"


def test_garbled_ring_and_pump_fail():
    text = (CASES / "spur_leaves_garbled.spice").read_text()
    with pytest.raises(spur.BenchError, match="vctrl"):
        spur.input_devices(text)
    with pytest.raises(spur.BenchError, match="diode"):
        spur.pump_diode(text)
    with pytest.raises(spur.BenchError, match="no .subckt"):
        spur.subckt_body(text, "lpf")


def test_divider_source_edges():
    source = spur.divider_source([-9e-12, -35e-12], 3.25e9)
    points = source.split("pwl(")[1].split(")")[0].split()
    times = [float(value) for value in points[0::2]]
    assert times[1] == pytest.approx(1e-9 - 9e-12)
    assert times[5] == pytest.approx(5e-9 - 35e-12)
    assert times[3] - times[1] == pytest.approx(1 / 3.25e9)
    assert "BUFx2_ASAP7_75t_L" in source and " 1k" in source


def test_figures_of_a_known_final_run():
    """The ripple over the last cycle, and vc moving 3 uV a cycle."""
    cycles = spur.FINAL_CYCLES
    time = np.linspace(0, spur.reference_delay() + cycles * PERIOD, 20001)
    vctrl = 0.36 + 36e-6 * np.sin(2 * np.pi * time / PERIOD) + 8e-6 * np.cos(4 * np.pi * time / PERIOD)
    vc = 0.36 + 3e-6 * time / PERIOD + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    gain = {"kvco": 3.5e9}
    amplitudes, levels, drift, line, _ = spur.figures({"time": time, "v(vctrl)": vctrl, "v(vc)": vc}, gain, F_REF)
    assert amplitudes[:2] == pytest.approx([36e-6, 8e-6], rel=1e-3)
    assert levels[0] == pytest.approx(20 * math.log10(3.5e9 * 36e-6 / 5e8), abs=0.01)
    assert drift == pytest.approx(3e-6, rel=1e-3)
    assert abs(line) < 0.01e-6


def test_filter_orbit_repeats_each_cycle():
    """One period from the returned start, with the main pump's charge on C2 and as much off C1 at lead,
    lands on the same state; vc less vx averages R1 times the main pump's mean current."""
    from scipy.linalg import expm

    parts = {"r1": 3e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4e3, "c3": 0.8e-12}
    charge, lead = -1.1e-15, 1e-9
    start = spur.filter_orbit(parts, charge, PERIOD, lead)
    print("start (mV):", start * 1e3)
    assert start[2] == 0.0
    r1, c1, c2, r2, c3 = (parts[name] for name in ("r1", "c1", "c2", "r2", "c3"))
    system = np.array([[-(1 / r1 + 1 / r2) / c2, 1 / (r1 * c2), 1 / (r2 * c2)],
                       [1 / (r1 * c1), -1 / (r1 * c1), 0], [1 / (r2 * c3), 0, -1 / (r2 * c3)]])
    before = expm(system * lead) @ start
    after = before + np.array([charge / c2, -charge / c1, 0.0])
    assert expm(system * (PERIOD - lead)) @ after == pytest.approx(start, abs=1e-12)
    times = np.linspace(0, PERIOD, 401)
    states = [expm(system * time) @ after for time in times]
    gaps = [state[0] - state[1] for state in states]
    assert np.trapezoid(gaps, times) / PERIOD == pytest.approx(r1 * charge / PERIOD, rel=1e-3)
    assert start[0] - start[1] < 0


def test_filter_orbit_refuses_a_lead_outside_the_period():
    parts = {"r1": 3e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4e3, "c3": 0.8e-12}
    with pytest.raises(spur.BenchError):
        spur.filter_orbit(parts, -1.1e-15, PERIOD, PERIOD)
    with pytest.raises(spur.BenchError):
        spur.filter_orbit(dict(parts, c3=0.0), -1.1e-15, PERIOD, 1e-9)
