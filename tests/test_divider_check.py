# Divider check: sequences, period counts, bit timing and cell clock edges

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import divider_check  # noqa: E402
from measure import spice  # noqa: E402
from measure.signals import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7


def ramp(time, times, levels, edge=10e-12, start=0.0):
    """A wave that moves linearly over edge from its previous level to each level at each time."""
    value = np.full(len(time), start)
    previous = start
    for moment, level in zip(times, levels):
        fraction = np.clip((time - moment) / edge, 0.0, 1.0)
        value = np.where(time >= moment, previous + (level - previous) * fraction, value)
        previous = level
    return value


def divider_run(counts, frequency=3.2e9, delay=15e-12, bit_delay=60e-12, start=8, step=1e-12):
    """Waveforms of a divider that counts the given periods, its ratio bits set bit_delay after each edge.

    The player commands the ratio of each period, so a counted list that
    differs from the commanded one is a miscount."""
    period = 1.0 / frequency
    cycles = start + sum(counts) + 3
    time = np.arange(0.0, (cycles + 1) * period, step)
    fin_rises = (np.arange(cycles) + 0.5) * period
    fin = ramp(time, np.sort(np.concatenate([fin_rises, fin_rises + period / 2])),
               [VDD, 0.0] * cycles)
    positions = start + np.concatenate([[0], np.cumsum(counts)])
    divider_rises = fin_rises[positions] + delay
    fdiv = ramp(time, np.sort(np.concatenate([divider_rises, divider_rises + period])),
                [VDD, 0.0] * len(divider_rises))
    return time, fin, fdiv, divider_rises


def ratio_waves(time, ratios, changes, edge=20e-12):
    """The five ratio bits, holding ratios[0] until changes[0], then each next ratio."""
    waves = []
    for bit in range(5):
        levels = [VDD * ((ratio >> bit) & 1) for ratio in ratios]
        waves.append(ramp(time, changes, levels[1:], edge, levels[0]))
    return waves


def full_data(commanded_ratios, counted, frequency=3.2e9, bit_delay=60e-12):
    time, fin, fdiv, divider = divider_run(counted, frequency)
    ratios = [divider_check.START] + list(commanded_ratios)
    changes = divider[:len(ratios) - 1] + bit_delay
    data = {"time": time, "v(fin)": fin, "v(fdiv)": fdiv}
    for bit, wave in enumerate(ratio_waves(time, ratios, changes)):
        data[f"v(ratio{bit})"] = wave
    mapped = [divider_check_bits(ratio) for ratio in ratios]
    for index, name in enumerate(divider_check.BITS):
        data[f"v({name})"] = ramp(time, changes, [VDD * bits[index] for bits in mapped[1:]], 20e-12,
                                  VDD * mapped[0][index])
    for node in divider_check.INTERNAL:
        data[f"v({node})"] = fin
    return data, ratios


def divider_check_bits(ratio):
    """r0 r1 r2 r3 e3 e4 of a ratio, as the ratio map sets them."""
    e4 = (ratio >> 4) & 1
    e3 = e4 | ((ratio >> 3) & 1)
    return [ratio & 1, (ratio >> 1) & 1, ((ratio >> 2) & 1) & e3, ((ratio >> 3) & 1) & e4, e3, e4]


# Sequences

def test_modulator_at_12_8_gives_its_known_opening(tmp_path):
    print("Icarus run of the modulator RTL at N = 12.8")
    ratios = divider_check.mash_ratios(tmp_path, 12, 52429, 90)
    assert ratios[:8] == [12, 12, 12, 12, 15, 11, 13, 13]
    assert ratios[77:86] == [13, 13, 12, 14, 12, 13, 13, 12, 14]
    assert sum(ratios[-80:]) / 80 == pytest.approx(12.8, abs=0.05)


def test_corners_come_from_the_limits_file():
    corners = divider_check.corner_table()
    print({name: (corner["vdd"], corner["temp"]) for name, corner in corners.items()})
    assert corners["tt"]["vdd"] == pytest.approx(0.7)
    assert corners["ss"]["vdd"] == pytest.approx(0.665) and corners["ss"]["temp"] == pytest.approx(125)
    assert corners["ff"]["vdd"] == pytest.approx(0.735) and corners["ff"]["temp"] == pytest.approx(-40)
    assert corners["ss"]["params"]["rscale"] == pytest.approx(1.2)


def test_a_garbled_limits_file_fails():
    with pytest.raises(divider_check.BenchError):
        divider_check.corner_table(CASES / "divider_limits_garbled.toml")
    with pytest.raises(divider_check.BenchError):
        divider_check.corner_table(CASES / "no_such_limits.toml")


def test_header_names_models_supply_and_scales(tmp_path, monkeypatch):
    models = tmp_path / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    (models / "7nm_SS.pm").write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = {"process": "ss", "vdd": 0.665, "temp": 125.0,
              "params": {"rscale": 1.2, "cscale": 1.2, "cwire": 1.5e-16}}
    text = divider_check.header_text("ss", corner)
    print(text)
    assert f".include {models / '7nm_SS.pm'}" in text
    assert ".temp 125" in text and ".param cwire=1.5e-16" in text
    assert divider_check.header_vdd(text) == pytest.approx(0.665)
    with pytest.raises(divider_check.BenchError):
        divider_check.header_text("nokit", dict(corner, process="nokit"))
    with pytest.raises(divider_check.BenchError):
        divider_check.header_vdd("* no supply\n.temp 25\n")


def test_inputs_are_the_loop_clock_and_the_limited_top():
    print(divider_check.inputs("ff"))
    assert divider_check.inputs("ff") == [("loop", 3.2e9), ("top", 7.135e9)]
    assert divider_check.inputs("ss")[1][1] < divider_check.inputs("tt")[1][1] < divider_check.inputs("ff")[1][1]
    with pytest.raises(divider_check.BenchError):
        divider_check.inputs("nokit")


# Counts

def test_counts_follow_the_divider_edges():
    counts = [12, 16, 7, 8, 15, 16]
    print(f"periods of {counts} input cycles at 3.2 GHz")
    time, fin, fdiv, divider = divider_run(counts)
    fin_edges = divider_check.signals.edges(time, fin, VDD / 2)
    divider_edges = divider_check.signals.edges(time, fdiv, VDD / 2)
    np.testing.assert_allclose(divider_edges, divider + 5e-12, atol=0.2e-12)
    assert list(divider_check.period_counts(fin_edges, divider_edges)) == counts


def test_counts_against_an_input_of_twice_the_rate_double():
    counts = [10, 14, 12]
    time, fin, fdiv, divider = divider_run(counts, frequency=3.2e9)
    divider_edges = divider_check.signals.edges(time, fdiv, VDD / 2)
    fast_edges = 5e-12 + np.arange(2 * len(time) // 312) * 156.25e-12
    found = divider_check.period_counts(fast_edges, divider_edges)
    print(f"counted against 6.4 GHz: {list(found)}")
    assert list(found) == [2 * count for count in counts]


def test_commanded_ratio_is_read_bit_by_bit():
    time = np.arange(0.0, 2e-9, 1e-12)
    waves = ratio_waves(time, [12, 6], [1e-9])
    print("12 then 6: a swapped bit order would read 6 then 12")
    assert list(divider_check.commanded(time, waves, np.array([0.5e-9, 1.5e-9]), VDD)) == [12, 6]
    with pytest.raises(MeasureError):
        divider_check.commanded(time, waves, np.array([1.01e-9]), VDD)


def test_wrong_periods_are_named_either_way():
    print("one period short, one long, and all right")
    assert divider_check.check_periods([12, 16, 12], [12, 16, 12], [12, 16, 12]) == []
    assert divider_check.check_periods([12, 14, 12], [12, 16, 12], [16, 12]) == [(1, 14, 16)]
    assert divider_check.check_periods([13, 16, 12], [12, 16, 12], [12, 16]) == [(0, 13, 12)]


def test_a_sequence_not_played_whole_fails():
    with pytest.raises(MeasureError):
        divider_check.check_periods([12, 16], [12, 16], [12, 16, 12])
    with pytest.raises(MeasureError):
        divider_check.check_periods([12, 16, 7], [12, 16, 7], [16, 12])
    with pytest.raises(MeasureError):
        divider_check.check_periods([12, 16], [12, 16, 7], [12])


# Bit timing

def test_bit_margin_is_measured_to_the_load_point():
    time = np.arange(0.0, 3e-9, 1e-12)
    divider_edges = np.array([0.2e-9, 1.2e-9, 2.2e-9])
    loads = divider_edges + 0.3e-9
    bit = ramp(time, [0.25e-9, 1.35e-9], [VDD, 0.0], 10e-12)
    still = np.zeros(len(time))
    margins = divider_check.bit_margins(time, [bit, still], divider_edges, loads, VDD)
    print(f"margins {margins * 1e12} ps")
    np.testing.assert_allclose(margins, [0.245e-9, 0.145e-9], atol=0.5e-12)


def test_a_bit_that_moves_after_the_load_point_fails():
    time = np.arange(0.0, 3e-9, 1e-12)
    divider_edges = np.array([0.2e-9, 1.2e-9, 2.2e-9])
    bit = ramp(time, [0.7e-9], [VDD], 10e-12)
    with pytest.raises(MeasureError):
        divider_check.bit_margins(time, [bit], divider_edges, divider_edges + 0.3e-9, VDD)


def test_load_point_is_the_next_input_edge():
    fin_edges = np.arange(10) * 312.5e-12
    found = divider_check.load_points(fin_edges, np.array([315e-12, 1265e-12]))
    np.testing.assert_allclose(found, [625e-12, 1562.5e-12])
    with pytest.raises(MeasureError):
        divider_check.load_points(fin_edges, np.array([3e-9]))


# Cell clock edges

def test_slowest_edge_and_runt_are_found_in_either_order():
    time = np.arange(0.0, 4e-9, 1e-12)
    brisk = ramp(time, [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9], [VDD, 0.0, VDD, 0.0], 10e-12)
    slow_first = ramp(time, [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9], [VDD, 0.0, VDD, 0.0], 10e-12)
    slow_first = np.where((time > 0.45e-9) & (time < 0.9e-9),
                          ramp(time, [0.5e-9], [VDD], 200e-12), slow_first)
    slow_last = ramp(time, [0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9], [VDD, 0.0, VDD, 0.0], 10e-12)
    slow_last = np.where(time > 1.95e-9, ramp(time, [2.0e-9], [0.0], 100e-12, VDD), slow_last)
    for name, wave, expected in (("brisk", brisk, 8e-12), ("slow rise first", slow_first, 160e-12),
                                 ("slow fall last", slow_last, 80e-12)):
        slowest, runt = divider_check.slowest_transition(time, wave, VDD)
        print(f"{name}: slowest {slowest * 1e12:.1f} ps, runt {runt:.3f} V")
        assert slowest == pytest.approx(expected, abs=2.5e-12)
        assert runt == 0.0
    runt_wave = brisk + np.where((time > 2.5e-9) & (time < 2.7e-9), 0.3, 0.0)
    _, runt = divider_check.slowest_transition(time, runt_wave, VDD)
    print(f"runt of 0.3 V: {runt:.3f} V")
    assert runt == pytest.approx(0.3)


# Whole measurement

def test_a_clean_run_counts_every_period():
    sequence = [7, 8, 12, 16, 15, 16]
    data, ratios = full_data(sequence, sequence)
    result = divider_check.measure("clean", 3.2e9, data, ratios, VDD)
    print(result)
    assert result["miscounts"] == 0
    assert result["periods"] >= len(sequence)
    # input edge at +5 ps, bits crossing 15 + 60 + 10 ps after the input edge before it
    assert result["load_margin_ps"] == pytest.approx(312.5 + 5 - 85, abs=1)


def test_a_period_one_cycle_short_is_counted_wrong():
    sequence = [14, 14, 10, 16, 10]
    data, ratios = full_data(sequence, [14, 14, 10, 15, 10])
    result = divider_check.measure("short", 3.2e9, data, ratios, VDD)
    print(result)
    assert result["miscounts"] == 1


def test_bits_later_than_one_input_period_fail():
    sequence = [12, 16, 12]
    data, ratios = full_data(sequence, sequence, bit_delay=350e-12)
    with pytest.raises(MeasureError):
        divider_check.measure("late", 3.2e9, data, ratios, VDD)


def test_a_garbled_or_missing_run_fails():
    with pytest.raises(spice.SimulationError):
        divider_check.read_run(CASES / "divider_garbled.dat", 1e-9)
    with pytest.raises(spice.SimulationError):
        divider_check.read_run(CASES / "no_such_run.dat", 1e-9)
    with pytest.raises(spice.SimulationError):
        divider_check.read_run(CASES / "divider_short.dat", 1e-9)


def test_each_input_plays_its_own_sequence(tmp_path):
    plan = divider_check.sequences(tmp_path)
    full = divider_check.sequences(tmp_path, full=True)
    print(plan)
    assert plan["loop"] == [divider_check.START, 13, 13, 12, 14, 12, 13, 13, 12, 14]
    steps = set(zip(plan["top"][1:], plan["top"][2:]))
    assert {(7, 8), (8, 7), (15, 16), (16, 15), (12, 16), (16, 9), (9, 16)} <= steps
    assert full["loop"] == full["top"] and len(full["top"]) == 1 + 19 + 9
