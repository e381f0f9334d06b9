# Ring bench: mismatch seeds and the worst of them

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]

import ring  # noqa: E402
from measure import mismatch, spice  # noqa: E402

CASES = Path(__file__).parent / "cases"
FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_pct")


def read_seeds(path):
    """Nominal and per-seed figures from a case file, values kept as written."""
    runs = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        label, *values = line.split()
        runs[None if label == "nominal" else int(label)] = dict(zip(FIGURES, values))
    return runs.pop(None), runs


def test_worst_of_the_ss_run():
    nominal, seeds = read_seeds(CASES / "ring_seeds_ss.txt")
    worst = mismatch.worst_of_seeds(nominal, seeds, ring.WORSE)
    print("worst:", worst)
    assert worst["f_low_ghz"] == (pytest.approx(1.1965), 6)
    assert worst["f_high_ghz"] == (pytest.approx(3.1993), 2)
    assert worst["overlap_pct"] == (pytest.approx(5.36), 2)


def test_worst_is_found_in_both_orders():
    first = {"f_low_ghz": 1.9, "f_high_ghz": 4.6, "overlap_pct": 12.0}
    second = {"f_low_ghz": 2.1, "f_high_ghz": 4.2, "overlap_pct": 9.0}
    nominal = {"f_low_ghz": 2.0, "f_high_ghz": 4.4, "overlap_pct": 10.0}
    forward = mismatch.worst_of_seeds(nominal, {3: first, 5: second}, ring.WORSE)
    backward = mismatch.worst_of_seeds(nominal, {3: second, 5: first}, ring.WORSE)
    print("forward:", forward, "backward:", backward)
    assert forward == {"f_low_ghz": (2.1, 5), "f_high_ghz": (4.2, 5), "overlap_pct": (9.0, 5)}
    assert backward == {"f_low_ghz": (2.1, 3), "f_high_ghz": (4.2, 3), "overlap_pct": (9.0, 3)}


def test_a_max_row_and_a_min_row_pick_opposite_seeds():
    """f_low_ghz has a maximum, so the fast seed is worst; f_high_ghz has a minimum, so the slow one is."""
    nominal = {"f_low_ghz": 1.3, "f_high_ghz": 5.9, "overlap_pct": 20.0}
    fast = {"f_low_ghz": 1.5, "f_high_ghz": 6.8, "overlap_pct": 21.0}
    slow = {"f_low_ghz": 1.1, "f_high_ghz": 5.0, "overlap_pct": 19.0}
    worst = mismatch.worst_of_seeds(nominal, {1: fast, 2: slow}, ring.WORSE)
    assert worst["f_low_ghz"] == (1.5, 1)
    assert worst["f_high_ghz"] == (5.0, 2)
    assert worst["overlap_pct"] == (19.0, 2)

    # A swapped sense would pick the other seed
    swapped = mismatch.worst_of_seeds(nominal, {1: fast, 2: slow}, {"f_low_ghz": "min", "f_high_ghz": "max"})
    assert swapped["f_low_ghz"] == (1.1, 2) and swapped["f_high_ghz"] == (6.8, 1)


def test_the_nominal_stays_worst_when_every_seed_is_better():
    nominal = {"f_low_ghz": 1.9, "f_high_ghz": 4.1, "overlap_pct": 6.0}
    better = {"f_low_ghz": 1.8, "f_high_ghz": 4.3, "overlap_pct": 7.0}
    assert mismatch.worst_of_seeds(nominal, {4: better}, ring.WORSE) == {
        "f_low_ghz": (1.9, None), "f_high_ghz": (4.1, None), "overlap_pct": (6.0, None)}


def test_a_garbled_seed_fails():
    nominal, seeds = read_seeds(CASES / "ring_seeds_garbled.txt")
    with pytest.raises(mismatch.MismatchError, match="seed 2"):
        mismatch.worst_of_seeds(nominal, seeds, ring.WORSE)


@pytest.mark.parametrize("bad", [None, {"f_low_ghz": 1.0, "f_high_ghz": 4.5},
                                 {"f_low_ghz": np.nan, "f_high_ghz": 4.5, "overlap_pct": 10.0}])
def test_a_seed_without_a_figure_fails(bad):
    nominal = {"f_low_ghz": 1.3, "f_high_ghz": 5.9, "overlap_pct": 20.0}
    with pytest.raises(mismatch.MismatchError, match="seed 7"):
        mismatch.worst_of_seeds(nominal, {1: dict(nominal), 7: bad}, ring.WORSE)


def test_no_seed_or_an_unknown_sense_fails():
    nominal = {"f_low_ghz": 1.3, "f_high_ghz": 5.9, "overlap_pct": 20.0}
    with pytest.raises(mismatch.MismatchError, match="no seed"):
        mismatch.worst_of_seeds(nominal, {}, ring.WORSE)
    with pytest.raises(mismatch.MismatchError, match="max or min"):
        mismatch.worst_of_seeds(nominal, {1: nominal}, {"f_low_ghz": "largest"})


def test_a_failed_seed_run_fails_the_bench(monkeypatch):
    """A seed whose run stops raises out of the seed loop rather than being left out."""
    started = []

    def fake(env, seed, pair, guide):
        started.append(seed)
        if seed == 2:
            raise spice.SimulationError("windows.sp: ngspice reported: ['timestep too small']")
        return {"f_low_ghz": 1.3, "f_high_ghz": 5.9, "overlap_pct": 20.0}, {}, []

    monkeypatch.setattr(ring, "measure_seed", fake)
    with pytest.raises(spice.SimulationError, match="timestep"):
        ring.measure_seeds({}, (1, 2, 3, 4, 5, 6), 4, None, workers=1)
    print("started:", started)
    assert 2 in started


def test_seed_figures_known_answers():
    found = {0: {0.2: 1.2e9}, 5: {0.2: 3.0e9}, 4: {0.5: 3.6e9}, 7: {0.5: 6.0e9}}
    figures = ring.seed_figures(found, 4)
    print("figures:", figures)
    assert figures["f_low_ghz"] == pytest.approx(1.2)
    assert figures["f_high_ghz"] == pytest.approx(6.0)
    assert figures["overlap_pct"] == pytest.approx(20.0)

    # Top and bottom swapped would give a gap of 16.7%
    swapped = {0: {0.2: 1.2e9}, 5: {0.2: 3.6e9}, 4: {0.5: 3.0e9}, 7: {0.5: 6.0e9}}
    assert ring.seed_figures(swapped, 4)["overlap_pct"] == pytest.approx(-16.667, abs=1e-3)


def test_seed_figures_agree_with_the_band_table_overlap():
    table = [(1.0e9, 1.5e9), (1.2e9, 1.8e9), (1.45e9, 2.2e9), (1.7e9, 2.6e9), (2.0e9, 3.1e9), (2.4e9, 3.6e9),
             (2.9e9, 4.3e9), (3.5e9, 5.1e9)]
    code, least = min(ring.signals.band_overlap(table), key=lambda item: item[1])
    found = {band: {0.2: low, 0.5: high} for band, (low, high) in enumerate(table)}
    assert ring.least_pair(ring.signals.band_overlap(table)) == code
    assert ring.seed_figures(found, code)["overlap_pct"] == pytest.approx(least)


@pytest.mark.parametrize("found", [{0: {0.2: 1.2e9}, 5: {0.2: 3.0e9}, 4: {0.5: 3.6e9}},
                                   {0: {0.2: 1.2e9}, 5: {0.2: 3.0e9}, 4: {0.5: np.nan}, 7: {0.5: 6.0e9}}])
def test_seed_figures_of_a_missing_window_fail(found):
    with pytest.raises(ring.BenchError):
        ring.seed_figures(found, 4)


def test_least_pair_in_both_orders():
    assert ring.least_pair([(1, 22.6), (2, 21.8), (3, 20.9)]) == 3
    assert ring.least_pair([(3, 20.9), (2, 21.8), (1, 22.6)]) == 3
    with pytest.raises(ring.BenchError):
        ring.least_pair([])


def test_seed_windows_start_in_band_zero_and_keep_each_window_once():
    assert ring.seed_windows(4) == [(0, 0.2), (5, 0.2), (4, 0.5), (7, 0.5)]
    assert ring.seed_windows(6) == [(0, 0.2), (7, 0.2), (6, 0.5), (7, 0.5)]
    assert ring.seed_windows(0) == [(0, 0.2), (1, 0.2), (0, 0.5), (7, 0.5)]
    for pair in (-1, 7):
        with pytest.raises(ring.BenchError):
            ring.seed_windows(pair)


def test_seed_guide_scales_every_level():
    band, frequency = ring.seed_guide((0, {0.2: 1.0e9, 0.5: 1.5e9}), 0.8)
    assert band == 0 and frequency == {0.2: pytest.approx(0.8e9), 0.5: pytest.approx(1.2e9)}


def test_seed_netlist_draws_every_leaf_and_drops_the_includes(tmp_path):
    (tmp_path / "inner.spice").write_text((CASES / "leaf.spice").read_text())
    (tmp_path / "ring.spice").write_text('* ring\n.include "inner.spice"\n.subckt ring a b\n'
                                         "N1 a b 0 0 nmos_lvt nfin=2 l=20n m=4\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'* The cells of bench ring\n.include "{tmp_path / "ring.spice"}"\n')
    text = ring.seed_netlist(top, 3, tmp_path / "seed.spice").read_text()
    print(text)
    assert ".include" not in text.lower()
    assert len(re.findall(r"delvtrand=", text)) == 4
    assert text == ring.seed_netlist(top, 3, tmp_path / "again.spice").read_text()
    assert text != ring.seed_netlist(top, 4, tmp_path / "other.spice").read_text()


def test_seed_netlist_refuses_a_top_with_more_than_includes(tmp_path):
    (tmp_path / "ring.spice").write_text((CASES / "leaf.spice").read_text())
    top = tmp_path / "cells.spice"
    top.write_text(f'.include "{tmp_path / "ring.spice"}"\nN9 a b 0 0 nmos_lvt nfin=1 l=20n\n')
    with pytest.raises(ring.BenchError, match="more than includes"):
        ring.seed_netlist(top, 1, tmp_path / "seed.spice")
    top.write_text('.include "missing.spice"\n')
    with pytest.raises(mismatch.MismatchError, match="missing"):
        ring.seed_netlist(top, 1, tmp_path / "seed.spice")


def test_spread_text_known_answer():
    nominal = {"f_low_ghz": 1.0, "overlap_pct": 10.0}
    seeds = {1: {"f_low_ghz": 0.9, "overlap_pct": 12.0}, 2: {"f_low_ghz": 1.1, "overlap_pct": 8.0}}
    text = ring.spread_text(nominal, seeds, "f_low_ghz")
    print(text)
    assert "-10.00 to +10.00%" in text and "standard deviation 14.14%" in text
    assert "-2.00 to +2.00 points" in ring.spread_text(nominal, seeds, "overlap_pct")


def test_wire_load_must_be_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CWIRE", "1.5e-16")
    assert ring.wire_load() == pytest.approx(1.5e-16)
    for value in ("", "wide"):
        monkeypatch.setenv("SIGNOFF_CWIRE", value)
        with pytest.raises(ring.BenchError):
            ring.wire_load()
    monkeypatch.delenv("SIGNOFF_CWIRE")
    with pytest.raises(ring.BenchError):
        ring.wire_load()


def fake_seed(monkeypatch, tmp_path, sweeps):
    """measure_seed around a sweep that answers from a list, one item a call."""
    calls = []
    monkeypatch.setattr(ring, "Setup", lambda env, folder: type("S", (), {"folder": Path(folder), "runs": []})())
    monkeypatch.setattr(ring, "seed_netlist", lambda netlist, seed, path: path)
    monkeypatch.setattr(ring, "settle_bias", lambda setup: ("", {"iring": 2e-5, "ilim": 2e-5}))

    def sweep(setup, windows, bias_start, name, guide=None, floor_guide=None):
        calls.append((name, guide, floor_guide))
        answer = sweeps.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer, {}

    monkeypatch.setattr(ring, "sweep", sweep)
    return calls


def test_a_slow_seed_runs_again_with_longer_windows(monkeypatch, tmp_path):
    found = {0: {0.2: 1.2e9}, 5: {0.2: 3.0e9}, 4: {0.5: 3.6e9}, 7: {0.5: 6.0e9}}
    calls = fake_seed(monkeypatch, tmp_path, [ring.FewEdges("band 7, vctrl 0.5: 2 and 1 edges"), found])
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "cells.spice"}
    figures, _, _ = ring.measure_seed(env, 2, 4, (0, {0.2: 1.0e9}))
    print("calls:", calls)
    assert figures["f_high_ghz"] == pytest.approx(6.0)
    assert [name for name, _, _ in calls] == ["windows", "windows_long"]
    assert calls[0][2] is None
    assert calls[1][2][1][0.2] == pytest.approx(1.0e9 * ring.SEED_RETRY_SHARE)


@pytest.mark.parametrize("failures, kind", [
    ([ring.FewEdges("2 and 1 edges"), ring.FewEdges("1 and 1 edges")], ring.BenchError),
    ([spice.SimulationError("windows.sp: ngspice exited 1", 12.0)], spice.SimulationError),
    ([ring.BenchError("band 0, vctrl 0.2: outn does not follow outp")], ring.BenchError),
])
def test_a_seed_that_fails_names_itself(monkeypatch, tmp_path, failures, kind):
    fake_seed(monkeypatch, tmp_path, list(failures))
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "cells.spice"}
    with pytest.raises(kind, match="^seed 3: "):
        ring.measure_seed(env, 3, 4, (0, {0.2: 1.0e9}))
