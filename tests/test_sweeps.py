# Wire-load sweep and crossings helpers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import sweeps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_figures_read_name_value_lines():
    text = "ring bench: corner tt\nf_low_ghz = 1.5476\noverlap_pct = 15.34\nband 0: f_low_ghz 1.548\n"
    assert sweeps.figures(text) == {"f_low_ghz": 1.5476, "overlap_pct": 15.34}


def test_figures_keep_the_last_of_a_repeated_name():
    assert sweeps.figures("margin_pct = 12\nmargin_pct = -3.5\n") == {"margin_pct": -3.5}


def test_figures_of_text_without_figures_are_empty():
    assert sweeps.figures("ring bench failed: band 3\n") == {}


def test_first_failure_on_a_minimum():
    loads = [1, 2, 4, 8]
    assert sweeps.first_failure(loads, [20.0, 15.0, 9.0, 4.0], 10, None) == (4, 2)


def test_first_failure_on_a_maximum():
    loads = [1, 2, 4, 8]
    assert sweeps.first_failure(loads, [1.8, 1.9, 1.95, 2.1], None, 2.0) == (8, 4)


def test_first_failure_takes_the_first_miss_in_either_order():
    loads = [1, 2, 4]
    assert sweeps.first_failure(loads, [12.0, 9.0, 11.0], 10, None) == (2, 1)
    assert sweeps.first_failure(loads, [9.0, 12.0, 11.0], 10, None) == (1, None)


def test_first_failure_counts_a_missing_value_as_a_miss():
    assert sweeps.first_failure([1, 2], [12.0, None], 10, None) == (2, 1)


def test_no_failure_over_the_sweep():
    assert sweeps.first_failure([1, 2], [30.0, 25.0], None, 40) == (None, 2)


def test_row_limits_of_the_locked_file():
    rows = sweeps.row_limits()
    assert rows["limit_margin"] == ("limit", "margin_pct", 10, None)
    assert rows["pump_net"] == ("pump", "net_error_pct", None, 40)


def test_row_limits_fail_on_a_garbled_file():
    with pytest.raises(sweeps.SweepError):
        sweeps.row_limits(CASES / "sweeps_limits_garbled.toml")


def test_row_limits_fail_on_a_row_without_a_figure():
    with pytest.raises(sweeps.SweepError):
        sweeps.row_limits(CASES / "sweeps_limits_no_figure.toml")


def test_row_limits_fail_on_a_missing_file(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.row_limits(tmp_path / "none.toml")


def test_run_folder_follows_signoff_names():
    assert sweeps.run_folder("ss", {"temp": "-40"}) == "ss_temp_-40.0"
    assert sweeps.run_folder("ff", {"vdd": "0.665", "temp": "125"}) == "ff_temp_125.0_vdd_0.665"
    assert sweeps.run_folder("tt", {"cwire": "3e-16"}) == "tt_cwire_3e-16"


def test_run_label_sorts_the_settings():
    assert sweeps.run_label("ss", {"temp": "-40", "rscale": "0.8"}) == "ss rscale=0.8 temp=-40.0"
