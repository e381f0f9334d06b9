# Supply power and the logic estimate

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import power as power_bench  # noqa: E402
from measure import power  # noqa: E402
from measure.signals import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9


# Average current

def test_average_of_a_pulse_train():
    print("0.1 mA, with 1.9 mA more for a quarter of each 4 ns period: 0.575 mA")
    time = np.linspace(0, 12e-9, 120001)
    current = 0.1e-3 + 1.9e-3 * ((time % PERIOD) < 1e-9)
    assert power.window_average(time, current, 2e-9, PERIOD) == pytest.approx(0.575e-3, rel=1e-3)
    assert power.window_average(time, current, 0.5e-9, PERIOD, 2) == pytest.approx(0.575e-3, rel=1e-3)


def test_average_keeps_the_sign_of_the_current():
    """A supply source's current flows into its positive terminal, so the block's draw reads negative."""
    time = np.linspace(0, 8e-9, 801)
    assert power.window_average(time, -0.25e-3 * np.ones_like(time), 0.0, PERIOD) == pytest.approx(-0.25e-3)


def test_average_over_part_of_a_period_is_not_whole_cycles():
    time = np.linspace(0, 8e-9, 8001)
    current = 1e-3 * ((time % PERIOD) < 2e-9)
    assert power.window_average(time, current, 0.0, PERIOD) == pytest.approx(0.5e-3, rel=2e-3)
    assert power.window_average(time, current, 0.0, PERIOD / 2) == pytest.approx(1e-3, rel=2e-3)


def test_average_refuses_bad_inputs():
    time = np.linspace(0, 8e-9, 801)
    current = np.ones_like(time)
    with pytest.raises(MeasureError, match="outside the run"):
        power.window_average(time, current, 6e-9, PERIOD)
    with pytest.raises(MeasureError, match="whole cycles"):
        power.window_average(time, current, 0.0, PERIOD, 1.5)
    current[3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        power.window_average(time, current, 0.0, PERIOD)
    with pytest.raises(MeasureError, match="equal-length"):
        power.window_average(time[:-1], np.ones(801), 0.0, PERIOD)


# Synthesis statistics

def test_cell_counts_of_a_log():
    counts, total = power.cell_counts((CASES / "power_yosys.log").read_text(), "sinter_ctrl")
    assert total == 12
    assert counts == {"$_AND_": 3, "$_DFFE_PN0P_": 2, "$_DFF_NN0_": 1, "$_NAND_": 4, "$_XOR_": 2}
    assert power.flops_and_gates(counts) == (3, 9)


def test_cell_counts_refuse_a_garbled_or_missing_log():
    with pytest.raises(MeasureError, match="add up"):
        power.cell_counts((CASES / "power_yosys_garbled.log").read_text(), "sinter_ctrl")
    with pytest.raises(MeasureError, match="no statistics"):
        power.cell_counts((CASES / "power_yosys.log").read_text(), "other_top")
    with pytest.raises(MeasureError, match="no flip-flop"):
        power.flops_and_gates({"$_AND_": 3})


def test_domain_counts():
    found = power.domain_counts((CASES / "power_domains.log").read_text(), ["ref_clk", "div_clk"])
    assert found == {"ref_clk": 551, "div_clk": 159}
    with pytest.raises(MeasureError, match="div_clk"):
        power.domain_counts((CASES / "power_domains_missing.log").read_text(), ["ref_clk", "div_clk"])


def test_a_domain_count_is_not_taken_from_the_next_marker():
    text = "DOMAIN ref_clk\nDOMAIN div_clk\n159 objects.\n"
    with pytest.raises(MeasureError, match="ref_clk"):
        power.domain_counts(text, ["ref_clk", "div_clk"])


# Logic power

def test_logic_power_by_hand():
    """551 flops and 2316 gates at 250 MHz: 250e6 x (551 x 1.3 fJ + 2867 x 0.2 x 1 fJ) + 2867 x 2.3 nW,
    0.3224 mW dynamic and 6.6 uW leakage."""
    value = power.logic_power(551, 2316, 250e6, 1.3e-15, 1e-15, 0.2, 2.3e-9)
    expected = 250e6 * (551 * 1.3e-15 + 2867 * 0.2e-15) + 2867 * 2.3e-9
    assert value == pytest.approx(expected)
    assert value == pytest.approx(0.3290e-3, rel=1e-3)


def test_twice_the_rate_doubles_the_dynamic_power():
    once = power.logic_power(159, 668, 250e6, 1.3e-15, 1e-15, 0.2, 0.0)
    twice = power.logic_power(159, 668, 500e6, 1.3e-15, 1e-15, 0.2, 0.0)
    assert twice == pytest.approx(2 * once)


def test_logic_power_refuses_bad_values():
    with pytest.raises(MeasureError, match="activity"):
        power.logic_power(551, 2316, 250e6, 1.3e-15, 1e-15, 1.5, 0.0)
    with pytest.raises(MeasureError):
        power.logic_power(551, 2316, 0.0, 1.3e-15, 1e-15, 0.2, 0.0)
    with pytest.raises(MeasureError):
        power.logic_power(-1, 2316, 250e6, 1.3e-15, 1e-15, 0.2, 0.0)


# Deck pieces of the bench

def test_codes_for_band_trim_and_ratio_16():
    levels = power_bench.codes(6, 4)
    assert [levels[f"band{bit}"] for bit in range(3)] == [0, 1, 1]
    assert [levels[f"trim{bit}"] for bit in range(3)] == [0, 0, 1]
    assert [levels[net] for net in ("r0", "r1", "r2", "r3", "e3", "e4")] == [0, 0, 0, 0, 1, 1]
    assert levels["force_en"] == 1 and levels["sel0"] == 1 and levels["sel1"] == 1 and levels["aux_en"] == 1


def test_every_leaf_of_the_top_gets_its_own_supply():
    ports, lines, blocks = power_bench.top_wiring()
    assert "vdd" in ports
    for line, (name, _) in zip(lines, blocks):
        words = line.split()
        assert f"vdd_{name}" in words and "vdd" not in words and "vss" not in words
    assert sorted(cell for _, cell in blocks) == sorted(["bias", "pfd", "pump", "lpf", "ring", "outbuf", "divider"])
