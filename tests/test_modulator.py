# The modulator's RTL against the textbook MASH 1-1-1, and its sequence as the model bench reads it

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import modulator  # noqa: E402
from model.modulator import ModulatorError  # noqa: E402

from mash_textbook import mash111  # noqa: E402

# Fraction words 1 and 100 and words near 0.2, 0.5 and 0.8, and the largest
FRACTIONS = [1, 100, 13107, 32769, 52429, 65535]
CYCLES = 19000
# The RTL registers each stage's residue and its output, so its ratio
# after clock edge k + 3 is the textbook's output of cycle k
DELAY = 3


@pytest.mark.parametrize("fraction", FRACTIONS)
def test_rtl_is_the_textbook_mash_three_cycles_later(tmp_path, fraction):
    print(f"Icarus run of rtl/mash111.sv at 12 + {fraction}/65536 against the textbook, {CYCLES} cycles")
    rtl = np.array(modulator.rtl_ratios(tmp_path, 12, fraction, CYCLES + DELAY))
    textbook = 12 + mash111(CYCLES, fraction)
    differ = np.flatnonzero(rtl[DELAY:] != textbook)
    print(f"  {len(differ)} of {CYCLES} cycles differ" + (f", first at cycle {differ[0]}" if len(differ) else ""))
    assert list(rtl[:DELAY]) == [12] * DELAY
    assert len(differ) == 0
    assert 5 <= rtl.min() and rtl.max() <= 20


def test_a_second_stage_one_cycle_early_is_caught(tmp_path):
    print("a copy of the RTL whose second-stage carry is taken one cycle early must differ from the textbook")
    text = (ROOT / "rtl" / "mash111.sv").read_text()
    early, count = re.subn(r"carry2\[1\](\s*\+\s*carry3\[0\].*?)- carry2\[2\]", r"carry2[0]\1- carry2[1]", text,
                           flags=re.S)
    assert count == 1, "the RTL no longer combines carry2[1] and carry2[2] as this test expects"
    copy = tmp_path / "mash111_early.sv"
    copy.write_text("// Deliberate test bug: the second stage's carry is taken one cycle early.\n" + early)
    rtl = np.array(modulator.rtl_ratios(tmp_path / "run", 12, 52429, CYCLES + DELAY, source=copy))
    differ = np.count_nonzero(rtl[DELAY:] != 12 + mash111(CYCLES, 52429))
    print(f"  {differ} of {CYCLES} cycles differ")
    assert differ > CYCLES // 4


def test_pattern_at_12_8_spans_one_period_with_its_exact_mean(tmp_path):
    ratios, mean = modulator.rtl_pattern(tmp_path, 12, 52429)
    span = len(ratios) - modulator.WARM_CYCLES
    print(f"{len(ratios)} ratios, period {span}, mean {mean}")
    assert span == 1 << 17
    assert mean == 12 + 52429 / 65536
    assert ratios[modulator.WARM_CYCLES:].sum() == 12 * span + 2 * 52429
    assert list(ratios[:8]) == [12, 12, 12, 12, 15, 11, 13, 13]


def test_a_pattern_that_does_not_repeat_fails(monkeypatch, tmp_path):
    span = 1 << 17
    steady = list(12 + mash111(100 + 2 * span, 52429))
    monkeypatch.setattr(modulator, "rtl_ratios", lambda *args: steady[:-1] + [steady[-1] + 1])
    with pytest.raises(ModulatorError, match="does not repeat"):
        modulator.rtl_pattern(tmp_path, 12, 52429, warm=100)


def test_a_pattern_with_the_wrong_mean_fails(monkeypatch, tmp_path):
    span = 1 << 17
    monkeypatch.setattr(modulator, "rtl_ratios", lambda *args: list(13 + mash111(100 + 2 * span, 52429)))
    with pytest.raises(ModulatorError, match="add up to"):
        modulator.rtl_pattern(tmp_path, 12, 52429, warm=100)


def test_ratio_lines_are_read_in_order():
    print("three ratio lines among other output")
    text = "VCD info\nratio 12\nratio 16\nsomething else\nratio 9\n"
    assert modulator.parse_ratios(text) == [12, 16, 9]


@pytest.mark.parametrize("text", ["ratio 12\nratio x3\n", "ratio 12 13\n", "ratio 40\n", "ratio 3\n"])
def test_garbled_or_impossible_ratio_lines_fail(text):
    print(f"refused: {text!r}")
    with pytest.raises(ModulatorError):
        modulator.parse_ratios(text)


def test_a_missing_source_or_a_fraction_out_of_range_fails(tmp_path):
    with pytest.raises(ModulatorError, match="iverilog"):
        modulator.rtl_ratios(tmp_path, 12, 52429, 10, source=tmp_path / "no_such_mash.sv")
    with pytest.raises(ModulatorError, match="outside"):
        modulator.rtl_ratios(tmp_path, 12, 1 << 16, 10)
