# Directed tests of the control logic in Icarus, and the synthesis check

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "rtl"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
sys.path.insert(0, str(ROOT / "rtl"))

import synth_check  # noqa: E402

PLANT = [BENCHES / "plant.sv", BENCHES / "harness.sv"]
FIGURE = re.compile(r"(\w+) = (-?[0-9.]+)")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    built = {}

    def build(top, with_plant=True):
        if top not in built:
            sources = RTL + (PLANT if with_plant else []) + [BENCHES / f"{top}.sv"]
            image = folder / f"{top}.vvp"
            print(f"compiling {top}")
            subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                           + [str(s) for s in sources], check=True, timeout=120)
            built[top] = image
        return built[top]

    return build


def simulate(image, *plusargs):
    print(f"running {image.stem} {' '.join(plusargs)}")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                            text=True, timeout=300, check=True)
    for line in result.stdout.splitlines():
        if line.startswith("FAIL") or "=" in line:
            print("  " + line)
    return result.stdout


def figures(text):
    found = {}
    for line in text.splitlines():
        for name, value in FIGURE.findall(line):
            found[name] = float(value)
    return found


def assert_clean(text):
    assert "failures = 0" in text, "the testbench did not finish cleanly"
    assert not [line for line in text.splitlines() if line.startswith("FAIL")]


# Registers

def test_register_writes_and_refusals(compiled):
    text = simulate(compiled("tb_regs"))
    assert_clean(text)
    assert text.count("PASS") >= 50


# Frequency counter

def test_counter_counts_within_one_cycle(compiled):
    text = simulate(compiled("tb_counter", with_plant=False))
    assert_clean(text)
    counts = [(float(p), int(c), float(e)) for p, c, e in
              re.findall(r"period_ps = ([0-9.]+) count = (\d+) expected = ([0-9.]+)", text)]
    assert len(counts) == 9
    for period, count, expected in counts:
        assert abs(count - expected) <= 1.0
    # A faster divider clock must count more, in both orders
    assert counts[0][1] > counts[1][1] < counts[2][1]
    assert counts[0][1] == pytest.approx(8192, abs=1)
    assert counts[-2][1] == 0 and counts[-1][1] == pytest.approx(3277, abs=1)


# Calibration against the behavioural ring. The ring's bands step 1.155x from
# 1.8 GHz at V_mid, and the gain count moves vc by 40 uA x 3 kOhm, so a gain of
# 1.0 per volt gives a relative count step of 0.12. Against the logic's target
# of 0.14 that is a need of trim 4.4, so it gets trim 4. Each trim code scales
# the gain by 1.116.

GAIN_TARGET = 0.14
UNIT_STEP = 40e-6 * 3.0e3
TRIM_STEP = 1.116


def gain_for(need):
    """Ring gain per volt whose count step needs the given trim, a fraction of a code allowed."""
    return GAIN_TARGET / UNIT_STEP * TRIM_STEP ** (3 - need)


CALIBRATIONS = [
    ("3.2 GHz in band 4", ["+n=12.8"], 4, 4, 0),
    ("2.0 GHz in band 1", ["+n=8.0"], 1, 4, 0),
    ("4.0 GHz in the top band", ["+n=16.0", "+f_bottom=1.5e9"], 7, 4, 0),
    ("need of trim 3", ["+n=12.8", f"+gain={gain_for(3):.5f}"], 4, 3, 0),
    ("need of trim 2", ["+n=12.8", f"+gain={gain_for(2):.5f}"], 4, 2, 0),
    ("need of trim 5", ["+n=12.8", f"+gain={gain_for(5):.5f}"], 4, 5, 0),
    ("need just inside code 0", ["+n=12.8", f"+gain={gain_for(-0.4):.5f}"], 4, 0, 0),
    ("need just beyond code 0", ["+n=12.8", f"+gain={gain_for(-0.6):.5f}"], 3, 3, 1),
    ("need just inside code 7", ["+n=12.8", f"+gain={gain_for(7.4):.5f}"], 4, 7, 0),
    ("need just beyond code 7", ["+n=12.8", f"+gain={gain_for(7.6):.5f}"], 3, 3, 1),
    ("target in a gap between bands", ["+n=8.8", "+band_step=1.5"], 3, 3, 1),
    ("target below the bottom band", ["+n=8.0", "+f_bottom=2.5e9"], 3, 3, 1),
    ("target above the top band", ["+n=16.0", "+f_bottom=1.2e9"], 3, 3, 1),
    ("nearer band fails, its neighbour brackets",
     ["+n=10.33", "+f_bottom=2.0e9", "+band_step=1.1", "+v_lo=0.33"], 2, 4, 0),
    ("stopped ring", ["+n=12.8", "+stopped"], 3, 3, 1),
]


def test_gain_boundaries_follow_the_target():
    text = (ROOT / "rtl" / "loop_sequencer.sv").read_text()
    found = re.search(r"GAIN_BOUNDARY\s*=\s*\{([^}]*)\}", text)
    assert found, "no GAIN_BOUNDARY in the sequencer"
    # Listed from boundary 8 down to boundary 0
    boundaries = [int(value) for value in re.findall(r"16'd(\d+)", found.group(1))][::-1]
    print("boundaries 0 to 8:", boundaries)
    assert len(boundaries) == 9
    for j, value in enumerate(boundaries):
        assert value == round(GAIN_TARGET * TRIM_STEP ** (3.5 - j) * 65536), f"boundary {j}"


@pytest.mark.parametrize("name, plusargs, band, trim, failed", CALIBRATIONS,
                         ids=[c[0] for c in CALIBRATIONS])
def test_calibration(compiled, name, plusargs, band, trim, failed):
    text = simulate(compiled("tb_calibrate"), *plusargs)
    assert_clean(text)
    result = figures(text)
    assert (result["band"], result["trim"], result["failed"]) == (band, trim, failed)
    if not failed:
        # Derived auxiliary delay, 28 |target - base| / step rounded, at least 1
        distance = abs(result["target"] - result["base"])
        expected = max(1, min(255, int((distance * 28 + result["step"] // 2) // result["step"])))
        assert result["aux_delay"] == expected


def test_calibration_known_counts(compiled):
    # 2.0 GHz from band 1 (2.079 GHz at V_mid): gate 2048 at ratio 8
    result = figures(simulate(compiled("tb_calibrate"), "+n=8.0"))
    assert result["target"] == 2048
    assert result["base"] == pytest.approx(2048 * 2.0790e9 / 2.0e9, abs=2)
    assert result["step"] == pytest.approx(0.12 * result["base"], abs=2)
    assert result["aux_delay"] == 9


# Lock detector with the modulator driving the divider

@pytest.mark.parametrize("ratio", ["12.8", "8.5", "8.1", "15.9"])
def test_fractional_lock(compiled, ratio):
    result = figures(simulate(compiled("tb_lock", with_plant=False), f"+n={ratio}"))
    assert 2048 <= result["lock_time_ns"] <= 2200
    assert result["lock_rises"] == 1
    assert result["loss_events"] == 0
    assert result["lock_at_end"] == 1


@pytest.mark.parametrize("plusargs", [["+ppm=10000"], ["+offset_ps=1900"]],
                         ids=["frequency off by 1%", "divider edges at the falling edge"])
def test_no_lock(compiled, plusargs):
    result = figures(simulate(compiled("tb_lock", with_plant=False), "+n=12.8",
                              "+run_us=20", *plusargs))
    assert result["lock_time_ns"] == -1
    assert result["lock_at_end"] == 0


def test_lock_lost_on_frequency_step(compiled):
    result = figures(simulate(compiled("tb_lock", with_plant=False), "+n=12.8",
                              "+step_ppm=5000", "+step_us=10", "+run_us=20"))
    assert result["lock_rises"] == 1
    assert result["loss_events"] == 1
    assert result["lock_at_end"] == 0


# Reference monitor

@pytest.mark.parametrize("plusargs", [["+div_period=1000", "+duty=0.45"],
                                      ["+div_period=1000", "+duty=0.55"],
                                      ["+div_period=1200"], ["+div_period=4000"],
                                      ["+div_period=6150"]])
def test_reference_monitor(compiled, plusargs):
    result = figures(simulate(compiled("tb_refmon", with_plant=False), *plusargs))
    assert result["false_losses"] == 0
    assert 4 <= result["flag_edges"] <= 8
    assert result["lost_events"] == 1


def test_reference_lost_and_restored(compiled):
    text = simulate(compiled("tb_monitor"))
    assert_clean(text)
    result = figures(text)
    assert result["lock_fall_edges"] <= 8
    assert result["loss_rise_edges"] <= 8


# DVFS

def test_dvfs_changes(compiled):
    assert_clean(simulate(compiled("tb_dvfs")))


# Synthesis check

LOG_END = """
5. Printing statistics.

=== sinter_ctrl ===

     3870 cells
      149   $_ANDNOT_
      454   $_DFFE_PN0P_

End of script. Logfile hash: 0123456789, CPU: user 5.2s
"""

ACCEPTED = """# accepted
ABC: Warning: The network is combinational
    ABC has no latches to work on.
"""


def write_case(folder, log, accepted=ACCEPTED):
    (folder / "yosys.log").write_text(log)
    (folder / "accepted.txt").write_text(accepted)
    return [folder / "yosys.log", folder / "accepted.txt"]


def check(folder, log, accepted=ACCEPTED):
    log_path, accepted_path = write_case(folder, log, accepted)
    return synth_check.main(["synth_check.py", str(log_path), str(accepted_path)])


def test_synth_check_passes_a_listed_warning(tmp_path, capsys):
    log = 'ABC: Warning: The network is combinational (run "fraig").\n' + LOG_END
    assert check(tmp_path, log) == 0
    assert "cells = 3870" in capsys.readouterr().out


def test_synth_check_fails_an_unlisted_warning(tmp_path):
    log = "rtl/x.sv:5:14: warning: implicit conversion truncates [-Wwidth-trunc]\n" + LOG_END
    assert check(tmp_path, log) == 1
    log = "Warning: Replacing memory \\stored with list of registers.\n" + LOG_END
    assert check(tmp_path, log) == 1


def test_synth_check_fails_a_latch(tmp_path):
    assert check(tmp_path, LOG_END.replace("$_ANDNOT_", "$_DLATCH_P_")) == 1


def test_synth_check_fails_a_broken_log(tmp_path):
    assert check(tmp_path, LOG_END.replace("End of script", "ERROR: Assertion failed")) == 1
    assert check(tmp_path, LOG_END.replace("     3870 cells\n", "")) == 1
    assert check(tmp_path, "End of script.\n") == 1
    assert synth_check.main(["synth_check.py", str(tmp_path / "none.log"),
                             str(tmp_path / "accepted.txt")]) == 1


def test_synth_check_needs_a_reason(tmp_path):
    log = 'ABC: Warning: The network is combinational\n' + LOG_END
    assert check(tmp_path, log, "ABC: Warning: The network is combinational\n") == 1
    assert check(tmp_path, log, "    a reason alone\n") == 1


def test_synth_target():
    print("running make synth")
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "synth"], capture_output=True,
                            text=True, timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    cells = re.search(r"^cells = (\d+)$", result.stdout, re.MULTILINE)
    assert cells and int(cells.group(1)) > 500
