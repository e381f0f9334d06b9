# Drift bench: curves, the logic's band choice and the room

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]

import drift  # noqa: E402

LEVELS = drift.LEVELS
STEP = 1.13


def linear(f_low, f_high):
    """A band whose frequency is linear in vctrl from f_low at 0.2 V to f_high at 0.5 V."""
    volts = np.array(LEVELS)
    return drift.Curve(volts, f_low + (f_high - f_low) * (volts - 0.2) / 0.3)


def table(scale=1.0, bottom=1.6e9, span=1.3):
    """Eight bands STEP apart, each spanning span from 0.2 to 0.5 V."""
    return {band: linear(scale * bottom * STEP ** band, scale * bottom * STEP ** band * span) for band in range(8)}


LADDER = {"lo": 0.222, "mid": 0.35, "hi": 0.483}


def test_curve_passes_through_its_levels_and_inverts():
    curve = drift.Curve(LEVELS, [2.0e9, 2.3e9, 2.7e9])
    for volt, frequency in zip(LEVELS, [2.0e9, 2.3e9, 2.7e9]):
        assert curve(volt) == pytest.approx(frequency, rel=1e-9)
    assert curve.voltage(2.3e9) == pytest.approx(0.35, abs=1e-6)
    assert curve.voltage(2.0e9) == pytest.approx(0.2, abs=1e-6)


def test_curve_refuses_falling_missing_or_garbled_levels():
    with pytest.raises(drift.BenchError):
        drift.Curve(LEVELS, [2.7e9, 2.3e9, 2.0e9])
    with pytest.raises(drift.BenchError):
        drift.Curve(LEVELS[:2], [2.0e9, 2.3e9])
    with pytest.raises(drift.BenchError):
        drift.Curve(LEVELS, [2.0e9, float("nan"), 2.7e9])


def test_counts_match_the_logic():
    # 3.2 GHz is 12.8 x 256 = 3276.8 counts, and the logic truncates
    assert drift.count(3.2e9) == 3276
    assert drift.target_count(12.8) == 3276
    assert drift.count(2.0e9) == 2048
    assert drift.target_count(8.0) == 2048


def test_calibration_takes_the_band_centred_on_the_target():
    bands = table()
    for band in (0, 3, 7):
        ratio = bands[band](0.35) / drift.REFERENCE_HZ
        assert drift.calibrate(bands, LADDER, ratio) == band


def test_calibration_takes_the_nearer_band_either_way():
    bands = table()
    lower, upper = bands[3](0.35), bands[4](0.35)
    near_lower = lower + 0.3 * (upper - lower)
    near_upper = lower + 0.7 * (upper - lower)
    assert drift.calibrate(bands, LADDER, near_lower / drift.REFERENCE_HZ) == 3
    assert drift.calibrate(bands, LADDER, near_upper / drift.REFERENCE_HZ) == 4


def test_calibration_fails_outside_every_band():
    bands = table()
    assert drift.calibrate(bands, LADDER, 0.9 * bands[0](LADDER["lo"]) / drift.REFERENCE_HZ) is None
    assert drift.calibrate(bands, LADDER, 1.1 * bands[7](LADDER["hi"]) / drift.REFERENCE_HZ) is None


def test_room_is_the_nearer_end_in_either_order():
    curve = linear(2.0e9, 2.6e9)
    assert drift.room(curve, 2.1e9) == pytest.approx(5.0, rel=1e-9)
    assert drift.room(curve, 2.5e9) == pytest.approx(4.0, rel=1e-9)
    assert drift.room(curve, 1.9e9) == pytest.approx(-5.0, rel=1e-9)


def test_room_after_a_move_is_the_room_less_the_drift():
    # Calibrated at V_mid, a band 3% faster elsewhere leaves the room at
    # 0.2 V less 3% of frequency
    slow, fast = table(), table(scale=1.03)
    ratio = slow[4](0.35) / drift.REFERENCE_HZ
    tables = {"slow": slow, "fast": fast}
    ladders = {"slow": LADDER, "fast": LADDER}
    worst, at_calibration, failures = drift.evaluate(tables, ladders, [ratio])
    assert failures == []
    frequency = ratio * drift.REFERENCE_HZ
    expected = (frequency / fast[4](0.2) - 1) * 100
    assert worst["room"] == pytest.approx(expected, rel=1e-9)
    assert worst["moved"] == "fast"
    # The fast extreme calibrates into the same band, so its own room is the least at calibration
    assert at_calibration["room"] == pytest.approx(expected, rel=1e-9)
    assert drift.room(slow[4], frequency) == pytest.approx((1.3 / 1.15 - 1) * 100, rel=1e-9)
    assert worst["room"] == pytest.approx((1.15 / 1.03 - 1) * 100, rel=1e-9)


def test_worst_move_found_in_either_order():
    slow, fast = table(), table(scale=1.03)
    ratio = slow[4](0.35) / drift.REFERENCE_HZ
    one = drift.evaluate({"a": slow, "b": fast}, {"a": LADDER, "b": LADDER}, [ratio])[0]
    other = drift.evaluate({"b": fast, "a": slow}, {"a": LADDER, "b": LADDER}, [ratio])[0]
    assert one["room"] == pytest.approx(other["room"], rel=1e-12)
    assert one["moved"] == other["moved"] == "b"


def test_failed_calibration_is_listed():
    bands = table()
    ratio = 0.9 * bands[0](LADDER["lo"]) / drift.REFERENCE_HZ
    worst, _, failures = drift.evaluate({"a": bands}, {"a": LADDER}, [ratio])
    assert worst is None
    assert failures == [(ratio, "a")]


def test_reference_curves_pass_through_every_reading():
    bands = table()
    readings = {band: {volt: bands[band](volt) for volt in drift.LEVELS} for band in range(8)}
    curves = drift.reference_curves(readings)
    for band in range(8):
        for volt in drift.LEVELS:
            assert curves[band](volt) == pytest.approx(bands[band](volt), rel=1e-9)


def test_reference_curves_refuse_a_missing_level():
    bands = table()
    readings = {band: {volt: bands[band](volt) for volt in (0.2, 0.5)} for band in range(8)}
    with pytest.raises(KeyError):
        drift.reference_curves(readings)


def test_moved_table_interpolates_the_end_band_drift():
    bands = table()
    readings = {0: {volt: bands[0](volt) * 1.02 for volt in drift.LEVELS},
                7: {volt: bands[7](volt) * (0.98, 0.97, 0.96)[index] for index, volt in enumerate(drift.LEVELS)}}
    moved = drift.moved_table(bands, readings)
    assert moved[0](0.2) == pytest.approx(bands[0](0.2) * 1.02, rel=1e-9)
    assert moved[7](0.5) == pytest.approx(bands[7](0.5) * 0.96, rel=1e-9)
    assert moved[3](0.35) == pytest.approx(bands[3](0.35) * (1.02 + 3 / 7 * (0.97 - 1.02)), rel=1e-9)


def test_band_spread_in_either_order():
    base, other = drift.EXTREMES[0], drift.EXTREMES[1]
    slow = table()
    for miss in (1.01, 0.99):
        fast = {band: curve.scaled([1.02] * 3) for band, curve in slow.items()}
        fast[4] = slow[4].scaled([1.02 * miss] * 3)
        measured = {base: slow, other: fast}
        for key in drift.EXTREMES[2:]:
            measured[key] = slow
        assert drift.band_spread(measured) == pytest.approx(100 * abs(1 / miss - 1), rel=1e-6)


def test_largest_drift_in_either_order():
    slow, fast = table(), table(scale=1.05)
    assert drift.largest_drift({"a": slow, "b": fast})[0] == pytest.approx(5.0, rel=1e-6)
    assert drift.largest_drift({"b": fast, "a": slow})[0] == pytest.approx(5.0, rel=1e-6)


def test_targets_cover_the_range_on_the_grid():
    ratios = drift.targets()
    assert ratios[0] == 8.0 and ratios[-1] == 16.0
    assert len(ratios) == 401
    assert ratios[1] * drift.REFERENCE_HZ == pytest.approx(2.005e9, rel=1e-4)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(drift.ring_bench.BenchError):
        drift.main([])


def test_range_ends_take_the_hot_low_and_cold_high_extremes():
    readings = {(125, 0.665): {0: {0.2: 1.90e9, 0.5: 2.6e9}, 7: {0.2: 5.0e9, 0.5: 6.0e9}},
                (-40, 0.735): {0: {0.2: 1.70e9, 0.5: 2.3e9}, 7: {0.2: 3.9e9, 0.5: 4.6e9}}}
    assert drift.range_ends(readings) == (1.90e9, 4.6e9)
    swapped = {(125, 0.665): readings[(-40, 0.735)], (-40, 0.735): readings[(125, 0.665)]}
    assert drift.range_ends(swapped) == (1.70e9, 6.0e9)


def test_range_ends_fail_when_an_extreme_is_missing():
    with pytest.raises(drift.BenchError):
        drift.range_ends({(125, 0.665): {0: {0.2: 1.9e9}}})
