# Forced-level bench: mismatch seeds of the sink run

import importlib
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parent.parent / "benches")]

from measure import mismatch, spice  # noqa: E402
from measure.signals import MeasureError  # noqa: E402

bench = importlib.import_module("forced")
CASES = Path(__file__).parent / "cases"


def run(vx, level, ripple=0.0):
    """A segment's waveforms: vx and its level held over the run, with ripple at the reference rate."""
    time = np.linspace(0, bench.RUN, 2001)
    wave = ripple * np.sin(2 * np.pi * time / bench.PERIOD)
    values = {"time": time, "v(vx)": vx + wave}
    for node in set(bench.LEVEL_NODES.values()):
        values[node] = np.full_like(time, level)
    return values


def test_segment_errors_known_answers():
    data = {"sink": run(0.3512, 0.3500, ripple=1e-3), "lo": run(0.2191, 0.2200)}
    errors = bench.segment_errors(data, ("sink", "lo"))
    print("errors:", errors)
    assert errors["sink"] == pytest.approx(1.2, abs=1e-3)
    assert errors["lo"] == pytest.approx(-0.9, abs=1e-3)


@pytest.mark.parametrize("data, message", [
    ({"lo": run(0.22, 0.22)}, "no run of segment sink"),
    ({"sink": {"time": np.linspace(0, 100e-9, 11), "v(vx)": np.full(11, 0.35)}}, "no vector v\\(vmid\\)"),
])
def test_segment_errors_of_a_missing_run_or_vector_fail(data, message):
    with pytest.raises(MeasureError, match=message):
        bench.segment_errors(data, ("sink",))


def test_segment_errors_refuse_vx_still_moving():
    data = run(0.35, 0.35)
    data["v(vx)"] = 0.35 + 1e-3 * data["time"] / bench.RUN
    with pytest.raises(MeasureError, match="not settled"):
        bench.segment_errors({"sink": data}, ("sink",))


def test_seed_figures_take_the_magnitude_of_the_sink_error():
    assert bench.seed_figures({"sink": -1.7}) == {"sink_error_mv": pytest.approx(1.7)}
    assert bench.seed_figures({"sink": 0.4, "lo": -3.0}) == {"sink_error_mv": pytest.approx(0.4)}
    for bad in ({"lo": 0.2}, {"sink": np.nan}):
        with pytest.raises(MeasureError):
            bench.seed_figures(bad)


def test_worst_sink_seed_in_both_orders():
    """A negative error of larger size is worse than a positive one, in either order."""
    nominal = {"sink_error_mv": 0.416}
    first, second = bench.seed_figures({"sink": 1.1}), bench.seed_figures({"sink": -1.9})
    worse = {"sink_error_mv": "max"}
    assert mismatch.worst_of_seeds(nominal, {1: first, 2: second}, worse) == {"sink_error_mv": (1.9, 2)}
    assert mismatch.worst_of_seeds(nominal, {1: second, 2: first}, worse) == {"sink_error_mv": (1.9, 1)}
    assert mismatch.worst_of_seeds({"sink_error_mv": 2.5}, {1: first, 2: second}, worse) == {
        "sink_error_mv": (2.5, None)}

    # A min-type sense would keep the nominal instead
    assert mismatch.worst_of_seeds(nominal, {1: first, 2: second}, {"sink_error_mv": "min"}) == {
        "sink_error_mv": (0.416, None)}


def test_a_failed_seed_fails_rather_than_being_left_out():
    with pytest.raises(mismatch.MismatchError, match="seed 3"):
        mismatch.worst_of_seeds({"sink_error_mv": 0.4}, {1: {"sink_error_mv": 0.9}, 3: {}}, {"sink_error_mv": "max"})


def test_level_estimate_adds_each_seed_offset():
    """Levels -0.41, -0.24, -0.03 mV and a nominal sink error of +0.05 mV; seeds move it by +1.0 and -1.2 mV."""
    estimate = bench.level_estimate([-0.41, -0.24, -0.03], 0.05, [1.05, -1.15])
    assert estimate == pytest.approx(1.61)
    with pytest.raises(MeasureError):
        bench.level_estimate([-0.41], 0.05, [])


def test_seed_netlist_draws_only_the_chosen_leaves(tmp_path):
    texts = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", (CASES / "forced_leaves.spice").read_text()):
        texts[match.group(1).lower()] = match.group(0)
    text = bench.seed_netlist(texts, 2, tmp_path / "seed2" / "cells.spice").read_text()
    print(text)
    drawn = {line.split()[0] for line in text.splitlines() if "delvtrand=" in line}
    assert drawn == {"Nup", "Ndn", "NREF", "Nin_n1", "Nin_n2"}
    assert "NTL t vmid vss vss nmos_lvt nfin=1 l=160n\n" in text
    assert [name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)] == list(bench.CELLS)
    with pytest.raises(bench.BenchError, match="no leaf"):
        bench.seed_netlist({"bias": texts["bias"]}, 2, tmp_path / "bad.spice")


def test_a_failed_seed_run_fails_the_bench(monkeypatch, tmp_path):
    """The seed loop raises the run's error, so the bench exits non-zero."""
    texts = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", (CASES / "forced_leaves.spice").read_text()):
        texts[match.group(1).lower()] = match.group(0)
    calls = []

    def fake(env, name, text, stop, nodes, runs):
        calls.append(name)
        if name == "s2_sink":
            raise spice.SimulationError(f"{name}.sp: transient ended at 4.1e-08 s, before 1e-07 s")
        return run(0.35, 0.35)

    monkeypatch.setattr(bench, "simulate", fake)
    monkeypatch.setattr(bench, "forced_deck", lambda *args: "* deck")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": "cells.spice"}
    with pytest.raises(spice.SimulationError, match="s2_sink"):
        bench.measure_seeds(env, texts, "", (1, 2, 3), [], [])
    print("runs:", calls)
    assert "s2_sink" in calls
    found = bench.measure_seeds(env, texts, "", (1, 3), [], [])
    assert found == {1: {"sink": pytest.approx(0.0, abs=1e-9)}, 3: {"sink": pytest.approx(0.0, abs=1e-9)}}
