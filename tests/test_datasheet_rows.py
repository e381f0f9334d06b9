# Datasheet rows and plots

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "doc"), str(ROOT / "doc" / "plots")]

import datasheet_rows as rows_module  # noqa: E402
import plot_lock_transient  # noqa: E402
import plot_settling  # noqa: E402
from datasheet_rows import RowsError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = CASES / "sinter.toml"
KNOWN = CASES / "known" / "values.csv"
PENDING = CASES / "pending"
CORNERS = ["tt", "ss", "ff"]
LOOP_SOURCE = "loop bench, transistor loop, settling run (behavioural ring and divider)"

# Each row's cells at tt, ss and ff, status and source, worked by hand from known/values.csv
EXPECTED = {
    "band_low": (["1.2951", "0.956", "2.1, missed"], "missed", "ring bench, schematic"),
    "band_high": (["5.9536", "3.9, missed", "8.11"], "missed (pending)", "ring bench, schematic"),
    "bandwidth": (["3.742", "2.9, missed", "6.5, missed"], "missed", "model bench, model"),
    "jitter": (["13.442, missed", "8.5", "not run"], "not run at ff", "model bench, model"),
    "jitter_stretch": (["13.442, missed", "8.5", "not run"], "not run at ff", "model bench, model"),
    "lock": (["8.82", "27.63", "14.79"], "met", LOOP_SOURCE),
    "agreement": (["4.53", "18.5", "6.03"], "met", "loop bench, model against transistors"),
    "power": (["1.1245", "", ""], "met", "power bench, schematic, logic part estimated"),
    "logic_bench": (["0", "", ""], "met", "logic bench, RTL in Icarus"),
    "flow_setup": (["not run", "", ""], "not run (pending)", "flow bench, layout of the logic"),
    "band_high_wire2x": (["5.6732", "3.95, missed", "7.7146"], "stretch, missed",
                         "ring bench, schematic, at cwire = 3e-16"),
    "forced_step": (["117.03", "135.84", "99.75"], "reported", "forced bench, schematic"),
    "ring_room": (["1.378", "-1.188, missed", "1.367"], "missed", "ring bench, schematic"),
}


def known_table():
    corners, benches, rows = rows_module.load_config(CONFIG, ROOT)
    values = rows_module.read_values(KNOWN, rows)
    items = rows_module.read_pending(PENDING)
    return corners, rows, values, rows_module.build_table(corners, benches, rows, values, items, "sinter")


def run_case(folder, text):
    """A run folder in tmp_path: the known case's model logs and a values.csv of its own."""
    shutil.copytree(CASES / "known" / "model", folder / "model")
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + text)
    return folder / "values.csv"


# Known table

def test_known_table():
    corners, _, _, table = known_table()
    print("rows:", [entry["name"] for entry in table])
    assert corners == CORNERS
    # The specification's rows come before the configuration's own
    assert [entry["name"] for entry in table] == list(EXPECTED)
    for entry in table:
        cells, status, source = EXPECTED[entry["name"]]
        print(entry["name"], [entry["cells"][corner] for corner in CORNERS], entry["status"], entry["source"])
        assert [entry["cells"][corner] for corner in CORNERS] == cells
        assert entry["status"] == status
        assert entry["source"] == source


def test_limits_are_worded_by_direction():
    _, _, _, table = known_table()
    limits = {entry["name"]: entry["limit"] for entry in table}
    assert limits["band_low"] == "at most 2 GHz"
    assert limits["band_high"] == "at least 4 GHz"
    assert limits["bandwidth"] == "3 to 6 MHz"
    assert limits["ring_room"] == "at least 0%"
    assert limits["forced_step"] == "none"


# Missed max against missed min

@pytest.mark.parametrize("row, value, missed", [
    ({"max": 2.0}, 2.1, True),
    ({"max": 2.0}, 1.9, False),
    ({"max": 2.0}, 2.0, False),
    ({"min": 4.0}, 3.9, True),
    ({"min": 4.0}, 4.1, False),
    ({"max": -35.0}, -30.0, True),
    ({"max": -35.0}, -40.0, False),
    ({"min": 0.0}, -1.188, True),
    ({"min": 0.0}, 1.378, False),
    ({"min": 3.0, "max": 6.0}, 6.5, True),
    ({"min": 3.0, "max": 6.0}, 2.9, True),
    ({"min": 3.0, "max": 6.0}, 4.0, False),
])
def test_missed_max_and_min_told_apart(row, value, missed):
    row = dict(row, name="row", figure="ring.x")
    cells, status, _ = rows_module.judge(row, {"tt": [(value, "")]}, ["tt"])
    print(row, value, cells, status)
    assert cells["tt"] == rows_module.number(value) + (", missed" if missed else "")
    assert status == ("missed" if missed else "met")


# Worst of several values at one corner, in both orders

@pytest.mark.parametrize("row, expected", [
    ({"max": 40.0}, (27.9, "cwire=3e-16")),
    ({"min": 10.0}, (18.3, "cwire=1.5e-16")),
    ({"min": 3.0, "max": 6.0}, (27.9, "cwire=3e-16")),
])
def test_worst_in_both_orders(row, expected):
    entries = [(18.3, "cwire=1.5e-16"), (27.9, "cwire=3e-16")]
    assert rows_module.worst(row, entries) == expected
    assert rows_module.worst(row, entries[::-1]) == expected


def test_worst_of_csv_lines_in_both_orders(tmp_path):
    _, _, rows = rows_module.load_config(CONFIG, ROOT)
    lines = ["band_high,ss cwire=3e-16,3.95,GHz,configured", "band_high,ss cwire=6e-16,4.2,GHz,configured"]
    for order, text in (("first", lines), ("second", lines[::-1])):
        path = tmp_path / f"{order}.csv"
        path.write_text("row,where,value,unit,netlist\n" + "\n".join(text) + "\n")
        values = rows_module.read_values(path, rows)
        cells, status, conditions = rows_module.judge(rows["band_high"], values["band_high"], CORNERS)
        print(order, cells, status, conditions)
        assert cells["ss"] == "3.95, missed"
        assert conditions == ["cwire=3e-16"]


# Rows the run did not measure

def test_absent_row_is_not_run_never_met():
    _, _, rows = rows_module.load_config(CONFIG, ROOT)
    cells, status, _ = rows_module.judge(rows["band_low"], {}, CORNERS)
    assert status == "not run"
    assert [cells[corner] for corner in CORNERS] == ["not run"] * 3


def test_row_run_at_one_corner_of_three_is_not_met():
    _, _, rows = rows_module.load_config(CONFIG, ROOT)
    cells, status, _ = rows_module.judge(rows["band_low"], {"tt": [(1.2, "")]}, CORNERS)
    assert status == "not run at ss, ff"
    assert cells == {"tt": "1.2", "ss": "not run", "ff": "not run"}


# Garbled or missing inputs

@pytest.mark.parametrize("name, message", [
    ("garbled_header.csv", "first line"),
    ("garbled_value.csv", "not a number"),
    ("garbled_fields.csv", "fields"),
    ("garbled_row.csv", "in no configuration row"),
    ("garbled_unit.csv", "unit"),
    ("garbled_nan.csv", "not finite"),
    ("garbled_corner.csv", "no corner"),
    ("garbled_netlist.csv", "netlist"),
    ("garbled_empty.csv", "first line"),
    ("missing.csv", "no values file"),
])
def test_garbled_values_fail(name, message):
    _, _, rows = rows_module.load_config(CONFIG, ROOT)
    with pytest.raises(RowsError, match=message):
        rows_module.read_values(CASES / name, rows)


def test_garbled_values_fail_the_command(tmp_path):
    out = tmp_path / "rows.rst"
    code = rows_module.main([str(CASES / "garbled_value.csv"), "--run", "a test run", "--config", str(CONFIG),
                             "--out", str(out)])
    assert code == 1
    assert not out.exists()


def test_missing_include_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/datasheet/nokit.limits.toml"\n')
    with pytest.raises(RowsError, match="missing"):
        rows_module.load_config(config, ROOT)


# Open items

def test_pending_items_in_order():
    items = rows_module.read_pending(PENDING)
    assert [key for key, _ in items] == ["sinter:spec:band_high", "sinter:spec:flow_*", "sinter:spec:band_low_hot",
                                         "fault_layout"]
    assert items[3][1] == "not built: a layout slip, where there is a layout"


def test_met_row_is_not_marked_pending_and_other_names_do_not_match():
    items = rows_module.read_pending(PENDING)
    assert rows_module.is_pending("sinter", "flow_hold", items)
    assert not rows_module.is_pending("sinter", "band_low", items)
    assert not rows_module.is_pending("other", "band_high", items)
    _, _, _, table = known_table()
    assert {entry["name"]: entry["status"] for entry in table}["lock"] == "met"


def test_garbled_or_missing_pending_fails(tmp_path):
    with pytest.raises(RowsError, match="needs a key and its reason"):
        rows_module.read_pending(CASES / "pending_garbled")
    with pytest.raises(RowsError, match="no pending list"):
        rows_module.read_pending(tmp_path / "pending")


# Jitter by source

def test_jitter_log_sets_and_ring():
    sets, ring = rows_module.parse_jitter_log(CASES / "known" / "model" / "tt" / "command.log")
    assert list(sets) == ["no mismatch", "seed 17"]
    parts, total = sets["no mismatch"]
    assert parts == {"ring stages (ISF)": 3.586, "ring control path": 12.495, "modulator quantization noise": 3.103}
    assert total == 13.442
    assert ring == (-82.6, -71.5)


def test_jitter_worst_set_first_and_second():
    _, _, values, _ = known_table()
    columns = rows_module.jitter_table(KNOWN.parent, CORNERS, values)
    assert set(columns) == {"tt", "ss"}
    # The worst set is first in the tt log and second in the ss log
    assert columns["tt"]["label"] == "no mismatch"
    assert columns["tt"]["parts"]["ring control path"] == 12.495
    assert columns["ss"]["label"] == "seed 7"
    assert columns["ss"]["parts"]["ring control path"] == 8.1
    assert columns["ss"]["ring"] is None


def test_jitter_log_that_disagrees_with_the_row_fails(tmp_path):
    path = run_case(tmp_path, "jitter,tt,14.442,ps,configured\n")
    _, _, rows = rows_module.load_config(CONFIG, ROOT)
    values = rows_module.read_values(path, rows)
    with pytest.raises(RowsError, match="13.442 ps where the run's jitter row has 14.442"):
        rows_module.jitter_table(tmp_path, CORNERS, values)


def test_jitter_log_missing_fails(tmp_path):
    path = run_case(tmp_path, "jitter,ff,13.0,ps,configured\n")
    _, _, rows = rows_module.load_config(CONFIG, ROOT)
    values = rows_module.read_values(path, rows)
    with pytest.raises(RowsError, match="no model bench log"):
        rows_module.jitter_table(tmp_path, CORNERS, values)


@pytest.mark.parametrize("case, message", [("garbled_jitter", "unparsed jitter source"),
                                           ("no_budget", "no jitter budget")])
def test_garbled_jitter_log_fails(case, message):
    _, _, rows = rows_module.load_config(CONFIG, ROOT)
    values = rows_module.read_values(CASES / case / "values.csv", rows)
    with pytest.raises(RowsError, match=message):
        rows_module.jitter_table(CASES / case, CORNERS, values)


# Whole file

def test_generated_file_names_its_generator_and_run(tmp_path):
    out = tmp_path / "rows.rst"
    code = rows_module.main([str(KNOWN), "--run", "the test run of the known case", "--config", str(CONFIG),
                             "--pending", str(PENDING), "--out", str(out)])
    assert code == 0
    text = out.read_text()
    first = text.splitlines()[0]
    print(first)
    assert "Generated by doc/datasheet_rows.py" in first and "the test run of the known case" in first
    for marker in ("rows-begin", "rows-end", "jitter-begin", "jitter-end", "pending-begin", "pending-end"):
        assert f".. {marker}" in text
    assert "   * - Lowest band at 0.2 V (``band_low``)\n     - at most 2 GHz\n     - 1.2951\n     - 0.956\n" \
           "     - 2.1, missed\n     - missed\n" in text
    assert "   * - pump set\n     - no mismatch\n     - seed 7\n     - not run\n" in text
    assert "   * - ``fault_layout``\n     - not built: a layout slip, where there is a layout\n" in text


# Settling plot: the model bench log

def test_settling_log_read():
    corner, figure, calibrations, steps = plot_settling.read_log(CASES / "model_settle.log")
    assert corner == "ss"
    assert figure == pytest.approx(1.570e-6)
    assert [result["aux_delay"] for result in calibrations["seed 7"]] == [14, 8, 12]
    assert len(steps) == 4
    assert steps[2] == {"label": "seed 7", "start": 2.0, "end": 4.0, "edge": "high", "band_from": 3, "trim_from": 1,
                        "band_to": 6, "trim_to": 3, "settle_s": pytest.approx(1.570e-6),
                        "run_s": pytest.approx(4.0e-6)}


def test_settling_slowest_step_of_each_direction_in_both_orders():
    _, figure, _, steps = plot_settling.read_log(CASES / "model_settle.log")
    for order in (steps, steps[::-1]):
        chosen = plot_settling.slowest_steps(order, figure)
        assert [(step["start"], step["label"], step["settle_s"]) for step in chosen] == \
            [(2.0, "seed 7", pytest.approx(1.570e-6)), (4.0, "no mismatch", pytest.approx(0.662e-6))]


def test_settling_steps_that_miss_the_figure_fail():
    _, _, _, steps = plot_settling.read_log(CASES / "model_settle.log")
    with pytest.raises(plot_settling.PlotError, match="settle_us is 1.486"):
        plot_settling.slowest_steps(steps, 1.486e-6)


def test_settling_entry_takes_the_nearest_band_and_the_lower_on_a_tie():
    _, _, calibrations, _ = plot_settling.read_log(CASES / "model_settle.log")
    assert plot_settling.entry(calibrations["seed 7"], 4.0, 6, 3) == \
        {"ratio": 16.0, "band": 6, "trim": 3, "aux_delay": 12}
    # Band 4 lies between calibrations in bands 3 and 5
    assert plot_settling.entry(calibrations["no mismatch"], 2.0, 4, 1) == \
        {"ratio": 8.0, "band": 4, "trim": 1, "aux_delay": 15}
    with pytest.raises(plot_settling.PlotError, match="trim 1, the step printed 2"):
        plot_settling.entry(calibrations["no mismatch"], 2.0, 4, 2)
    with pytest.raises(plot_settling.PlotError, match="no calibration of 3.0 GHz"):
        plot_settling.entry(calibrations["no mismatch"], 3.0, 4, 1)


def test_settling_log_missing_or_without_steps_fails(tmp_path):
    with pytest.raises(plot_settling.PlotError, match="no model bench log"):
        plot_settling.read_log(tmp_path / "command.log")
    (tmp_path / "command.log").write_text("model bench: corner tt, vdd 0.7 V\nsettle_us = 0.798\n")
    with pytest.raises(plot_settling.PlotError, match="no corner, settle_us or timed DVFS step"):
        plot_settling.read_log(tmp_path / "command.log")


# Lock transient plot: the loop bench log and edges

def test_lock_transient_log_read():
    log = plot_lock_transient.read_log(CASES / "loop_run.log")
    assert (log["corner"], log["vdd"], log["target_hz"], log["ratio"], log["band"], log["trim"]) == \
        ("ff", 0.735, 3.2e9, 12.8, 2, 4)
    assert log["enable_s"] == pytest.approx(33.2e-9)
    assert log["windows"] == [(pytest.approx(498e-9), pytest.approx(618e-9), -4.16),
                              (pytest.approx(618e-9), pytest.approx(738e-9), 14.79)]
    assert list(log["twin_lag_ps"]) == [0.0, 39.4, 77.2]
    assert list(log["model_lag_ps"]) == [0.0, 39.5, 78.1]


def test_lock_transient_log_without_twin_fails(tmp_path):
    with pytest.raises(plot_lock_transient.PlotError, match="no twin_lag"):
        plot_lock_transient.read_log(CASES / "loop_no_twin.log")
    with pytest.raises(plot_lock_transient.PlotError, match="no loop bench log"):
        plot_lock_transient.read_log(tmp_path / "command.log")


def test_cycle_errors_known_offset():
    target = 3.2e9
    ring = np.arange(4000) / (target * (1 + 500e-6))
    reference = np.arange(1, 80) * 4e-9
    _, errors = plot_lock_transient.cycle_errors(ring, reference, target)
    assert errors == pytest.approx(np.full(len(errors), 500.0), abs=0.01)
    _, errors = plot_lock_transient.cycle_errors(np.arange(4000) / (target * (1 - 500e-6)), reference, target)
    assert errors == pytest.approx(np.full(len(errors), -500.0), abs=0.01)


def test_phase_errors_sign_of_a_late_ring():
    target, ratio = 3.2e9, 12.8
    reference = np.arange(1, 60) * 4e-9
    # The ring falls 50 ps behind from the 20th reference edge on
    ring = np.arange(3000) / target + np.where(np.arange(3000) >= 20 * ratio + 10, 50e-12, 0.0)
    times, lags = plot_lock_transient.phase_errors(ring, reference, ratio, target, reference[-10])
    assert lags[-1] == pytest.approx(0.0, abs=1e-15)
    assert lags[5] == pytest.approx(-50e-12, abs=1e-15)
    with pytest.raises(plot_lock_transient.PlotError, match="no reference edge after"):
        plot_lock_transient.phase_errors(ring, reference, ratio, target, 1.0)


def test_running_mean():
    assert list(plot_lock_transient.running_mean(np.array([1.0, 3.0, 5.0, 7.0]), 2)) == [2.0, 4.0, 6.0]
    with pytest.raises(plot_lock_transient.PlotError, match="fewer than"):
        plot_lock_transient.running_mean(np.array([1.0]), 2)
