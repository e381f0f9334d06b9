# Logic bench: band tables, targets and the reset test's report

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
sys.modules["logic_bench"] = logic
spec.loader.exec_module(logic)


def synthetic_table(vdd=0.7):
    """Bands 1.155x apart with K_VCO/f of 1.0 per volt, in GHz at 0.2, 0.35, 0.5 V and vdd."""
    rows = []
    for band in range(8):
        mid = 1.9 * 1.155 ** band
        rows.append([mid * 0.85, mid, mid * 1.15, mid * 1.25])
    return {"corner": "tt", "vdd": vdd, "bands": [[value * 1e9 for value in row] for row in rows]}


def test_band_tables_read():
    for corner in ("tt", "ss", "ff"):
        table = logic.read_band_table(CASES / f"band_table_{corner}.txt")
        assert table["corner"] == corner
        assert len(table["bands"]) == 8
    tt = logic.read_band_table(CASES / "band_table_tt.txt")
    assert tt["bands"][0][0] == pytest.approx(1.1983e9)
    assert tt["bands"][7][2] == pytest.approx(5.8778e9)
    assert logic.read_band_table(CASES / "band_table_ss.txt")["vdd"] == pytest.approx(0.665)


@pytest.mark.parametrize("text", [
    "corner tt\nvdd 0.7\n" + "".join(f"band {b} 1 2 3 4\n" for b in range(7)),
    "corner tt\nvdd 0.7\n" + "".join(f"band {b} 1 2 3 4\n" for b in range(8)) + "band 3 1 2 x 4\n",
    "corner nokit\nvdd 0.7\n" + "".join(f"band {b} 1 2 3 4\n" for b in range(8)),
    "corner tt\n" + "".join(f"band {b} 1 2 3 4\n" for b in range(8)),
    "corner tt\nvdd 0.7\n" + "".join(f"band {b} 1 3 2 4\n" for b in range(8)),
])
def test_bad_band_tables_fail(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_band_table(path)


def test_missing_band_table_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_band_table(tmp_path / "none.txt")


def test_table_params_follow_the_corner():
    table = logic.read_band_table(CASES / "band_table_ss.txt")
    params = logic.table_params(table)
    assert params["levels"]["mid"] == pytest.approx(0.350 * 0.665 / 0.7)
    assert params["levels"]["hi"] == pytest.approx(0.483 * 0.665 / 0.7)
    assert params["filter"]["r1"] == pytest.approx(3.0e3 * 1.2)
    assert params["filter"]["c1"] == pytest.approx(16e-12 * 1.2)
    assert params["divider_fmax"] == pytest.approx(1.15 * 5.0212e9)
    assert params["ring"]["vc"][-1] == pytest.approx(0.665)
    # the point added at 0.1 V continues the slope from 0.2 to 0.35 V
    assert params["ring"]["f"][0][0] == pytest.approx(0.9482e9 - (1.1565e9 - 0.9482e9) * 2 / 3)
    slow = logic.table_params(table, scale=0.5, current=2.0)
    assert slow["ring"]["f"][4][2] == pytest.approx(0.5 * 2.2884e9)
    assert slow["pump"]["main_up"][2] == pytest.approx(80e-6)


def test_gap_targets_sit_at_the_search_switch():
    params = logic.table_params(synthetic_table())
    targets = dict(logic.gap_targets(params))
    # bands 2 and 3 meet their V_mid frequencies' mean at 1.9 (1.155^2 + 1.155^3) / 2 GHz
    switch = 1.9e9 * (1.155 ** 2 + 1.155 ** 3) / 2
    assert targets["gap23"] == pytest.approx(switch, rel=3e-3)
    assert targets["gap23"] != pytest.approx(switch, rel=1e-3)
    # every target lies within 2.0 to 4.0 GHz, and a gap outside is left out
    assert all(2.0e9 <= value <= 4.0e9 for value in targets.values())
    assert "gap67" not in targets


def test_gap_target_takes_the_side_with_less_room():
    table = synthetic_table()
    # steepen band 3 below V_mid, so its lock lies nearer V_mid than band 2's
    table["bands"][3][0] = table["bands"][3][1] * 0.75
    params = logic.table_params(table)
    target = dict(logic.gap_targets(params))["gap23"]
    switch = 1.9e9 * (1.155 ** 2 + 1.155 ** 3) / 2
    assert target < switch
    table = synthetic_table()
    table["bands"][2][2] = table["bands"][2][1] * 1.30
    params = logic.table_params(table)
    assert dict(logic.gap_targets(params))["gap23"] > switch


def test_heating_target_locks_lowest():
    params = logic.table_params(synthetic_table())
    target = logic.heating_target(params)
    mid = params["levels"]["mid"]
    lows = []
    for band in range(7):
        lower = np.interp(mid, params["ring"]["vc"], params["ring"]["f"][band])
        upper = np.interp(mid, params["ring"]["vc"], params["ring"]["f"][band + 1])
        candidate = (lower + upper) / 2 * (1 + 2e-3)
        if 2.0e9 <= candidate <= 4.0e9:
            lows.append((logic.locked_voltage(params, band + 1, candidate), candidate))
    assert target == pytest.approx(min(lows)[1])


def test_ratio_of_rounds_to_the_register():
    assert logic.ratio_of(3.2e9) == pytest.approx(12 + 52429 / 65536)
    assert logic.ratio_of(4.0e9) == 16.0
    assert logic.ratio_of(2.0e9) == 8.0


def reset_report(unknown=()):
    lines = []
    for moment in ("in_reset", "after_reset"):
        for index in range(logic.RESET_OUTPUTS):
            name = f"out{index}"
            lines.append(f"output moment={moment} name={name} unknown={int(name in unknown)}")
    return "\n".join(lines) + "\n"


def test_reset_report_counts_unknown_outputs():
    assert logic.reset_unknowns(reset_report()) == []
    assert logic.reset_unknowns(reset_report({"out3", "out7"})) == ["out3", "out7"]


@pytest.mark.parametrize("text", [
    reset_report()[:-60],
    reset_report() + "output moment=in_reset name=extra unknown=0\n",
    reset_report().replace("unknown=0", "unknown=x", 1),
    reset_report() + "VCD info: dumpfile opened\n",
    "",
])
def test_garbled_reset_report_fails(text):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(text)
