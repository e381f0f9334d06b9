# Limit bench: period counts, band tops and switches, divider sequences

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import limit  # noqa: E402
from measure import spice  # noqa: E402
from measure.signals import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
STEP = 1e-12


def square(time, rises, period_after=None, high=0.5):
    """A wave high for high of each period from each rising edge, with 5 ps edges."""
    rises = np.asarray(rises, dtype=float)
    widths = np.diff(rises) * high if len(rises) > 1 else np.array([])
    widths = np.append(widths, (period_after or (widths[-1] / high if len(widths) else 1e-10)) * high)
    value = np.zeros(len(time))
    for rise, width in zip(rises, widths):
        up = np.clip((time - rise) / 5e-12 + 0.5, 0, 1)
        down = np.clip((time - rise - width) / 5e-12 + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def step_wave(time, moments, levels, start, edge=10e-12):
    """A wave that ramps over edge to each level at each moment, from start."""
    value = np.full(len(time), float(start))
    previous = float(start)
    for moment, level in zip(moments, levels):
        fraction = np.clip((time - moment) / edge, 0, 1)
        value = np.where(time >= moment, previous + (level - previous) * fraction, value)
        previous = level
    return value


# Period counts

def test_counts_of_a_clean_divide_by_four():
    clock = np.arange(40) * 1e-10
    divider = clock[2::4][:9] + 20e-12
    assert list(limit.period_counts(clock, divider)) == [4] * 8


def test_dropped_and_doubled_clock_edges_change_the_count():
    clock = np.arange(40) * 1e-10
    divider = clock[2::4][:9] + 20e-12
    dropped = np.delete(clock, 13)
    doubled = np.sort(np.append(clock, clock[21] + 0.5e-10))
    assert list(limit.period_counts(dropped, divider)) == [4, 4, 3, 4, 4, 4, 4, 4]
    assert list(limit.period_counts(doubled, divider)) == [4, 4, 4, 4, 5, 4, 4, 4]
    print("dropped:", limit.period_counts(dropped, divider), "doubled:", limit.period_counts(doubled, divider))


def test_wrong_periods_name_index_count_and_command():
    assert limit.wrong_periods([4, 4, 3, 5], [4, 4, 4, 4]) == [(2, 3, 4), (3, 5, 4)]
    assert limit.wrong_periods([7, 8, 16, 15], [7, 8, 16, 15]) == []
    # A swapped pair is two misses, not none
    assert limit.wrong_periods([8, 7], [7, 8]) == [(0, 8, 7), (1, 7, 8)]


def test_period_counts_refuse_bad_input():
    clock = np.arange(20) * 1e-10
    with pytest.raises(MeasureError):
        limit.period_counts(clock, [5e-10])
    with pytest.raises(MeasureError):
        limit.period_counts(clock, [5e-10, 3e-9])
    with pytest.raises(MeasureError):
        limit.period_counts(clock, [9e-10, 5e-10])
    with pytest.raises(MeasureError):
        limit.period_counts(clock, [5e-10, np.nan])
    with pytest.raises(MeasureError):
        limit.wrong_periods([4, 4], [4])
    with pytest.raises(MeasureError):
        limit.wrong_periods([], [])


# Band switches and phases

def test_band_switches_group_bits_that_move_together():
    time = np.arange(0, 3e-9, STEP)
    # 0 -> 1 at 0.5 ns, 1 -> 6 at 1.5 ns (all three bits), 6 -> 7 at 2.2 ns
    moments = [0.5e-9, 1.5e-9, 2.2e-9]
    codes = [1, 6, 7]
    bits = [step_wave(time, [moment + 3e-12 * bit for moment in moments],
                      [VDD * (code >> bit & 1) for code in codes], 0.0) for bit in range(3)]
    switches = limit.band_switches(time, bits, VDD)
    assert [(old, new) for _, old, new in switches] == [(0, 1), (1, 6), (6, 7)]
    assert [moment for moment, _, _ in switches] == pytest.approx([0.505e-9, 1.505e-9, 2.205e-9], abs=2e-12)
    limit.check_program(switches, [(0, 3, 0), (1, 3, 1), (6, 1, 0), (7, 1, 0)])
    with pytest.raises(MeasureError):
        limit.check_program(switches, [(0, 3, 0), (1, 3, 1), (7, 1, 0), (6, 1, 0)])


def test_band_code_refuses_a_bit_between_levels():
    time = np.arange(0, 1e-9, STEP)
    bits = [np.full(len(time), VDD), np.full(len(time), VDD / 2), np.zeros(len(time))]
    with pytest.raises(MeasureError):
        limit.band_code(time, bits, VDD, [0.5e-9])
    bits[1] = np.zeros(len(time))
    assert list(limit.band_code(time, bits, VDD, [0.5e-9])) == [1]


def test_switch_phase_known_answers():
    edges = np.arange(10) * 1e-9
    assert limit.switch_phase(edges, 5.25e-9) == pytest.approx(0.25)
    assert limit.switch_phase(edges, 5.75e-9) == pytest.approx(0.75)
    # The period before the switch sets the scale, so a slower ring after it does not move the phase
    slowing = np.concatenate([np.arange(6) * 1e-9, 5e-9 + np.arange(1, 4) * 2e-9])
    assert limit.switch_phase(slowing, 5.5e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        limit.switch_phase(edges, 0.5e-9)


def test_largest_gap_known_answers():
    assert limit.largest_gap([0.1, 0.35, 0.6, 0.85]) == pytest.approx(0.25)
    assert limit.largest_gap([0.85, 0.1, 0.6, 0.35]) == pytest.approx(0.25)
    assert limit.largest_gap([0.1, 0.2]) == pytest.approx(0.9)
    assert limit.largest_gap([0.9, 1.05, 0.2, 0.45]) == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        limit.largest_gap([])


# Band tops and margin

def test_band_top_skips_the_settling_edges():
    switch = 1e-9
    settled = switch + 0.6e-9 + np.arange(6) / 5e9
    edges = np.concatenate([[switch + 0.1e-9, switch + 0.6e-9 - 1 / 3e9], settled])
    assert limit.band_top(edges, switch, 3e-9) == pytest.approx(5e9, rel=1e-9)
    assert limit.band_top(np.arange(20) / 2.5e9, 0.0, 3e-9, skip=0) == pytest.approx(2.5e9, rel=1e-9)
    with pytest.raises(MeasureError):
        limit.band_top(edges, switch, switch + 0.7e-9)


def test_worst_margin_picks_the_highest_top_in_either_order():
    tops = {0: 2.4e9, 3: 3.1e9, 7: 5.75e9}
    assert limit.worst_margin(tops, 9.2e9) == (7, pytest.approx(60.0))
    reversed_tops = dict(reversed(list(tops.items())))
    assert limit.worst_margin(reversed_tops, 9.2e9) == (7, pytest.approx(60.0))
    # The highest top in the lowest band is still the worst
    assert limit.worst_margin({0: 6e9, 7: 5e9}, 9e9) == (0, pytest.approx(50.0))
    assert limit.worst_margin({7: 5e9, 0: 6e9}, 9e9) == (0, pytest.approx(50.0))
    # A divider slower than the top gives a negative margin
    assert limit.worst_margin({7: 5e9}, 4.5e9) == (7, pytest.approx(-10.0))


def test_worst_margin_refuses_missing_values():
    with pytest.raises(MeasureError):
        limit.worst_margin({}, 9e9)
    with pytest.raises(MeasureError):
        limit.worst_margin({7: 5e9}, 0.0)
    with pytest.raises(MeasureError):
        limit.worst_margin({7: np.nan}, 9e9)


# Ring program and a synthetic ring run

def test_ring_program_steps_up_then_covers_every_case_at_every_phase():
    program = limit.ring_program()
    assert [band for band, _, _ in program[:limit.BANDS]] == list(range(limit.BANDS))
    cases = limit.switch_cases(program)
    assert set(cases) == {(7, 6), (6, 1), (1, 6), (6, 7)}
    for entries in cases.values():
        assert sorted(program[index][2] for index in entries) == list(range(limit.PHASES))


def synthetic_ring(frequencies, program, drop=None, double=None):
    """Waves of a ring that runs each program entry at its band's frequency.

    Each entry holds 2 x hold ring cycles; the first cell's output rises on
    every second ring edge, and the band bits move the entry's quarter of a
    ring period after the first cell's edge that ends the hold before, when
    the ring takes its new period. drop removes one ring edge from outp,
    double adds one."""
    rises, moments = [], []
    period = 1.0 / frequencies[program[0][0]]
    moment = 0.3e-9
    for index, (band, hold, phase) in enumerate(program):
        count = 2 * hold + (2 if index == 0 else 0)
        if index:
            delay = (phase + 0.5) / 4 * period
            moments.append(moment + delay)
            rises.append(moment)
            new = 1.0 / frequencies[band]
            moment += delay + (1 - delay / period) * new
            period = new
            count -= 1
        for _ in range(count):
            rises.append(moment)
            moment += period
    rises.append(moment)
    rises, moments = np.array(rises), np.array(moments)
    time = np.arange(0, rises[-1] + 0.2e-9, STEP)
    first = rises[::2] + 15e-12
    ring_rises = rises
    if drop is not None:
        ring_rises = np.delete(ring_rises, drop)
    if double is not None:
        ring_rises = np.sort(np.append(ring_rises, ring_rises[double] + 0.25 / frequencies[program[-1][0]]))
    data = {"time": time, "v(outp)": square(time, ring_rises, high=0.4), "v(outn)": square(time, ring_rises + 2e-11),
            "v(first_out)": square(time, first), "v(done)": step_wave(time, [rises[-1]], [VDD], 0.0)}
    codes = [band for band, _, _ in program[1:]]
    for bit in range(3):
        data[f"v(band{bit})"] = step_wave(time, moments, [VDD * (code >> bit & 1) for code in codes], 0.0)
    return data


FREQUENCIES = {band: 2.4e9 * 1.12 ** band for band in range(8)}


def test_synthetic_ring_gives_its_tops_and_no_miss():
    program = limit.ring_program()
    data = synthetic_ring(FREQUENCIES, program)
    tops, switches, phases, counts, misses = limit.measure_ring(data, program, VDD)
    for band in range(8):
        assert tops[band] == pytest.approx(FREQUENCIES[band], rel=2e-3)
    assert len(switches) == len(program) - 1
    assert misses == []
    assert set(counts) == {limit.FIRST_RATIO}
    cases = limit.switch_cases(program)
    for entries in cases.values():
        assert limit.largest_gap([phases[index - 1] for index in entries]) < 0.3


@pytest.mark.parametrize("change", [{"drop": 70}, {"double": 70}])
def test_a_lost_or_extra_ring_edge_is_a_miss_at_its_switch(change):
    program = limit.ring_program()
    clean = synthetic_ring(FREQUENCIES, program)
    data = synthetic_ring(FREQUENCIES, program, **change)
    _, switches, _, counts, misses = limit.measure_ring(data, program, VDD)
    print("counts:", counts, "misses:", misses)
    assert len(misses) == 1
    index, count, ratio, inside = misses[0]
    assert ratio == limit.FIRST_RATIO
    assert count == (1 if "drop" in change else 3)
    # The miss is named with the switch next to the changed edge
    ring = limit.signals.edges(clean["time"], clean["v(outp)"], VDD / 2, "rise")
    changed = ring[70]
    assert inside and min(abs(switches[number][0] - changed) for number in inside) < 1e-9


def test_read_ring_needs_done_and_every_column(tmp_path):
    program = limit.ring_program()
    data = synthetic_ring(FREQUENCIES, program)
    names = ["time"] + limit.RING_NODES
    rows = np.column_stack([data[name] for name in names])[::20]
    path = tmp_path / "ring.txt"
    np.savetxt(path, rows, header=" ".join(names), comments="")
    read = limit.read_ring(path, stop=1e-6)
    assert len(read["time"]) == len(rows)
    with pytest.raises(MeasureError):
        limit.read_ring(path, stop=data["time"][::20][-1])
    np.savetxt(path, rows[: len(rows) // 2], header=" ".join(names), comments="")
    with pytest.raises(MeasureError):
        limit.read_ring(path, stop=1e-6)


def test_read_ring_refuses_the_project_cases():
    with pytest.raises(spice.SimulationError, match="done"):
        limit.read_ring(CASES / "limit_ring_missing_done.txt", stop=1e-6)
    with pytest.raises(spice.SimulationError, match="unreadable number"):
        limit.read_ring(CASES / "limit_ring_garbled.txt", stop=1e-6)
    with pytest.raises(spice.SimulationError, match="missing"):
        limit.read_ring(CASES / "limit_no_such_file.txt", stop=1e-6)


# Divider sequences and counts

def test_crossing_excerpt_known_answers():
    ratios = [8, 8, 8, 9, 10, 7, 9, 7, 10, 16, 10]
    assert limit.crossing_excerpt(ratios, 3, 8, 3) == [10, 7, 9]
    assert limit.crossing_excerpt(ratios, 3, 16, 3) == [10, 16, 10]
    with pytest.raises(limit.BenchError):
        limit.crossing_excerpt(ratios, 3, 20, 0)


def divider_data(frequency, sequence, counted, bit_delay=0.45):
    """Waves of a divider that counts the given periods, its ratio bits moving bit_delay periods after each edge."""
    period = 1.0 / frequency
    cycles = 10 + sum(counted) + 4
    fin_rises = (np.arange(cycles) + 0.5) * period
    time = np.arange(0, (cycles + 1) * period, STEP)
    positions = 6 + np.concatenate([[0], np.cumsum(counted)])
    divider_rises = fin_rises[positions] + 20e-12
    data = {"time": time, "v(fin)": square(time, fin_rises), "v(fdiv)": square(time, divider_rises, high=1 / 8)}
    changes = divider_rises[:len(sequence) - 1] + bit_delay * period
    for bit in range(5):
        levels = [VDD * (ratio >> bit & 1) for ratio in sequence]
        data[f"v(ratio{bit})"] = step_wave(time, changes, levels[1:], levels[0])
    return data


def test_divider_counts_against_the_commanded_sequence():
    sequence = [8, 7, 8, 16, 15, 9]
    data = divider_data(6e9, sequence, sequence[1:])
    counts, commanded, wrong = limit.measure_divider(data, 6e9, sequence, VDD)
    assert list(counts) == sequence[1:]
    assert list(commanded) == sequence[1:]
    assert wrong == []


def test_divider_one_short_and_one_long_are_caught():
    sequence = [8, 7, 8, 16, 15, 9]
    counted = [7, 7, 16, 16, 9]
    data = divider_data(6e9, sequence, counted)
    _, _, wrong = limit.measure_divider(data, 6e9, sequence, VDD)
    assert wrong == [(1, 7, 8), (3, 16, 15)]


def test_divider_refuses_a_sequence_it_did_not_play():
    sequence = [8, 7, 8, 16, 15, 9]
    data = divider_data(6e9, sequence, sequence[1:])
    with pytest.raises(MeasureError):
        limit.measure_divider(data, 6e9, [8, 7, 16, 8, 15, 9], VDD)


def test_divider_refuses_a_short_run_and_missing_columns():
    sequence = [8, 7, 8, 16, 15, 9]
    data = divider_data(6e9, sequence, sequence[1:])
    short = {name: wave[data["time"] < 4e-9] for name, wave in data.items()}
    with pytest.raises(MeasureError, match="divider edges"):
        limit.measure_divider(short, 6e9, sequence, VDD)
    with pytest.raises(spice.SimulationError, match="no vector"):
        spice.read_wrdata(CASES / "limit_ring_missing_done.txt", limit.DIVIDER_NODES)
