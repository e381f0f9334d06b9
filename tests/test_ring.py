# Ring bench: decks, windows and the band table

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]

import ring  # noqa: E402

# Band 0 in the ring bench runs at ss and ff less 2% for the extremes: slowest at 0.2 and
# 0.5 V, fastest at vdd (GHz)
SLOWEST_BAND0 = (0.90, 1.25)
FASTEST_BAND0 = 3.18

HEADER = """* tt
.include /models/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
"""


def square(time, frequency, vdd=0.7, phase=0.0):
    return vdd * (np.sin(2 * np.pi * frequency * time + phase) > 0)


def test_header_takes_the_temperature_and_supply():
    text = ring.header_at(HEADER, temp=-40, vdd=0.735)
    assert ".temp -40" in text and ".param vdd=0.735" in text
    assert ".temp 25" not in text and ".param vdd=0.7\n" not in text
    assert ".param rscale=1.0" in text
    assert ring.header_at(HEADER) == HEADER


def test_header_without_temperature_or_supply_fails():
    with pytest.raises(ring.BenchError):
        ring.header_at(HEADER.replace(".temp 25\n", ""), temp=125)
    with pytest.raises(ring.BenchError):
        ring.header_at(HEADER.replace(".param vdd=0.7\n", ""), vdd=0.665)


def test_serpentine_climbs_then_comes_down():
    assert ring.serpentine([2, 0, 1], [0.2, 0.5]) == [(0, 0.2), (0, 0.5), (1, 0.5), (1, 0.2), (2, 0.2), (2, 0.5)]


def test_window_with_too_few_points_a_cycle_fails():
    coarse = np.arange(0, 6e-9, 20e-12)
    outp = square(coarse, 2e9)
    spans = [(0.2e-9, 5.9e-9)]
    frequency, _ = ring.window_frequencies(coarse, outp, 0.7 - outp, 0.7, spans, ["coarse"], points=20)
    assert frequency[0] == pytest.approx(2e9, rel=1e-2)
    with pytest.raises(ring.BenchError):
        ring.window_frequencies(coarse, outp, 0.7 - outp, 0.7, spans, ["coarse"], points=50)


def test_pwl_steps_only_where_the_value_changes():
    spans = ring.level_starts([1e-9, 1e-9, 1e-9], [0.2, 0.2, 0.5], startup=0.5e-9)
    points = ring.pwl([0.2, 0.2, 0.5], spans)
    assert points == ["0 0.2", "2.5e-09 0.2", "2.52e-09 0.5"]
    assert ring.pwl(["0", "1"], spans[:2])[-1] == "1.52e-09 {1*vdd}"
    assert ring.pwl([0.5, "vdd"], spans[:2])[-1] == "1.52e-09 {vdd}"


def test_window_frequencies_known_answer_and_order():
    time = np.arange(0, 6e-9, 1e-12)
    first = time < 3e-9
    outp = np.where(first, square(time, 2e9), square(time, 3e9))
    outn = 0.7 - outp
    spans = [(0.2e-9, 2.9e-9), (3.2e-9, 5.9e-9)]
    frequency, _ = ring.window_frequencies(time, outp, outn, 0.7, spans, ["a", "b"])
    assert frequency == pytest.approx([2e9, 3e9], rel=2e-3)
    swapped, _ = ring.window_frequencies(time, outp, outn, 0.7, spans[::-1], ["b", "a"])
    assert swapped == pytest.approx([3e9, 2e9], rel=2e-3)


def test_window_frequencies_refuse_a_short_window_or_a_lost_output():
    time = np.arange(0, 6e-9, 1e-12)
    outp = square(time, 2e9)
    with pytest.raises(ring.BenchError):
        ring.window_frequencies(time, outp, 0.7 - outp, 0.7, [(0.1e-9, 0.9e-9)], ["short"])
    with pytest.raises(ring.BenchError):
        ring.window_frequencies(time, outp, square(time, 1e9), 0.7, [(0.1e-9, 5.9e-9)], ["lost"])


def rows_for(bottom, step=1.13, span=1.3, top=1.1):
    levels = ring.LEVELS
    curves = {}
    for band in range(8):
        f_low = bottom * step ** band
        f_high = f_low * span
        curves[band] = np.array([f_low, f_low + (f_high - f_low) / 2, f_high, f_high * top])
    return ring.band_rows(curves, 0.7, levels)


def test_band_rows_known_answer():
    rows = rows_for(2.0e9)
    row = rows[0]
    assert row["f_low"] == pytest.approx(2.0e9)
    assert row["f_high"] == pytest.approx(2.6e9)
    assert row["f_mid"] == pytest.approx(2.3e9)
    assert row["kvco"] == pytest.approx(0.6e9 / 0.3 / 2.3e9)
    assert row["limit"] == pytest.approx(1.1)
    # Linear in vctrl, so K_VCO/f falls as f rises: ln-slope ratio to 0.35 V at each end
    assert row["kvco_ends"][0] > 1 > row["kvco_ends"][1]
    assert row["kvco_ends"][0] == pytest.approx(1.15, abs=0.03)
    assert rows[7]["f_low"] == pytest.approx(2.0e9 * 1.13 ** 7)


def test_band_rows_refuse_a_falling_or_garbled_curve():
    with pytest.raises(ring.BenchError):
        ring.band_rows({0: np.array([2.6e9, 2.3e9, 2.0e9, 2.8e9])}, 0.7)
    with pytest.raises(ring.BenchError):
        ring.band_rows({0: np.array([2.0e9, 2.3e9, 2.6e9])}, 0.7)


def test_kvco_spread_in_either_order():
    rows = {0: {"kvco": 1.0}, 1: {"kvco": 1.1}}
    assert ring.kvco_spread(rows) == pytest.approx(10.0)
    assert ring.kvco_spread({0: rows[1], 1: rows[0]}) == pytest.approx(10.0)


def test_guided_floor_and_step_follow_the_guide_band():
    guide = (0, {0.2: 1.5e9, 0.35: 1.8e9, 0.5: 2.1e9, 0.7: 2.3e9})
    assert ring.floor_frequency(0, 0.2, guide) == pytest.approx(ring.FLOOR_SHARE * 1.5e9)
    assert ring.floor_frequency(2, 0.5, guide) == pytest.approx(ring.FLOOR_SHARE * 2.1e9 * ring.BAND_STEP ** 2)
    assert ring.floor_frequency(0, 0.275, guide) == pytest.approx(ring.FLOOR_SHARE * 1.65e9)
    assert ring.step_frequency(3, guide) == pytest.approx(ring.STEP_MARGIN * 2.3e9 * ring.BAND_STEP ** 3)
    assert ring.step_frequency(3) == pytest.approx(ring.STEP_HZ * ring.BAND_STEP ** 3)


def test_global_floor_lies_below_the_slowest_band_measured():
    # Slowest readings of band 0 over the corners and extremes, f at 0.2 and 0.5 V (GHz)
    assert ring.floor_frequency(0, 0.2) < SLOWEST_BAND0[0] * 1e9
    assert ring.floor_frequency(0, 0.5) < SLOWEST_BAND0[1] * 1e9
    assert ring.step_frequency(0) > FASTEST_BAND0 * 1e9


def test_band_table_text_round_trips():
    rows = rows_for(2.0e9)
    text = ring.band_table_text(rows, "tt", 0.7, "a run")
    assert "corner tt" in text and "vdd 0.7" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("band ")]
    assert len(lines) == 8
    assert float(lines[0][2]) == pytest.approx(2.0, abs=1e-4)
    assert float(lines[0][4]) == pytest.approx(2.6, abs=1e-4)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ring.BenchError):
        ring.environment()
