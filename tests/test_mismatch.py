# Threshold mismatch draws

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import mismatch

CASES = Path(__file__).parent / "cases"
LEAF = (CASES / "pump_leaf.spice").read_text()


def draws(text):
    """Draw of each instance, by name, from a netlist that apply() returned."""
    found = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Nn":
            name = words[0]
        match = re.search(r"delvtrand=(\S+)", line)
        if match:
            found[name] = float(match.group(1))
    return found


def test_every_transistor_gets_one_draw():
    text = mismatch.apply(LEAF, 1)
    found = draws(text)
    print("draws:", found)
    assert sorted(found) == ["NMP", "NMPO", "NMPS", "NREF", "NSW0"]
    assert text.count("delvtrand=") == 5
    assert "CDUMP vdump vss c={ 1p * cscale }" in text
    assert "+ m=4 delvtrand=" in text


def test_same_seed_gives_the_same_draws():
    assert mismatch.apply(LEAF, 7) == mismatch.apply(LEAF, 7)


def test_different_seeds_differ():
    first, second = draws(mismatch.apply(LEAF, 1)), draws(mismatch.apply(LEAF, 2))
    print("seed 1:", first, "seed 2:", second)
    assert all(first[name] != second[name] for name in first)


def test_a_draw_follows_its_name_not_its_place():
    moved = LEAF.replace("NREF ibias ibias vss vss nmos_lvt nfin=1 l=5120n m=1000\n", "")
    moved = moved.replace("* wire load", "NREF ibias ibias vss vss nmos_lvt nfin=1 l=5120n m=1000\n* wire load")
    assert draws(mismatch.apply(moved, 3)) == draws(mismatch.apply(LEAF, 3))


def test_multiplier_divides_sigma_by_its_root():
    single = "N1 d g s b nmos_lvt nfin=2 l=20n\n"
    quad = "N1 d g s b nmos_lvt nfin=2 l=20n m=4\n"
    hundred = "N1 d g s b nmos_lvt nfin=2 l=20n m=100\n"
    for seed in range(1, 6):
        one = draws(mismatch.apply(single, seed))["N1"]
        assert draws(mismatch.apply(quad, seed))["N1"] == pytest.approx(one / 2, rel=1e-5)
        assert draws(mismatch.apply(hundred, seed))["N1"] == pytest.approx(one / 10, rel=1e-5)


def test_sigma_of_many_devices():
    text = "\n".join(f"N{index} d g s b nmos_lvt nfin=2 l=20n" for index in range(4000))
    values = np.array(list(draws(mismatch.apply(text, 11)).values()))
    print(f"mean {values.mean() * 1e3:.3f} mV, sigma {values.std() * 1e3:.3f} mV")
    assert values.std() == pytest.approx(15e-3, rel=0.05)
    assert abs(values.mean()) < 1e-3
    wide = np.array(list(draws(mismatch.apply(text, 11, sigma=30e-3)).values()))
    assert wide == pytest.approx(2 * values, rel=1e-5)


def test_subcircuits_draw_apart():
    text = ".subckt one a\nN1 a a 0 0 nmos_lvt\n.ends\n.subckt two a\nN1 a a 0 0 nmos_lvt\n.ends\n"
    first, second = re.findall(r"delvtrand=(\S+)", mismatch.apply(text, 5))
    assert first != second


def test_control_blocks_and_other_elements_are_left_alone():
    text = ".control\nnoise v(a) v1 dec 10 1 1e9\n.endc\nR1 a b 1k\n* N1 a comment\n"
    assert mismatch.apply(text, 1) == text


@pytest.mark.parametrize("line, message", [
    ("N1 d g s nmos_lvt nfin=2", "cannot read"),
    ("N1 d g s b x nmos_lvt nfin=2", "cannot read"),
    ("N1 d g s b nmos_lvt nfin=2 m = 4", "cannot read"),
    ("N1 d g s b nmos_lvt nfin=2 m={k}", "multiplier"),
    ("N1 d g s b nmos_lvt nfin=2 m=2.5", "multiplier"),
    ("N1 d g s b nmos_lvt nfin=2 m=2 m=4", "multiplier"),
    ("N1 d g s b nmos_lvt delvtrand=0.01", "already"),
])
def test_a_line_it_cannot_read_fails(line, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.apply(line + "\n", 1)


@pytest.mark.parametrize("seed, sigma", [(None, 15e-3), (-1, 15e-3), (1.5, 15e-3), (1, 0.0), (1, -1e-3)])
def test_bad_seed_or_sigma_fails(seed, sigma):
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(LEAF, seed, sigma)


def test_included_files_are_listed_in_order(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("* inner\n")
    (tmp_path / "pump.spice").write_text('* pump\n.include "sub/inner.spice"\n')
    (tmp_path / "bias.spice").write_text("* bias\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{tmp_path / "pump.spice"}"\n.INC bias.spice')
    files = mismatch.subckt_netlist_files(top)
    print("files:", files)
    assert files == [tmp_path / "pump.spice", tmp_path / "sub" / "inner.spice", tmp_path / "bias.spice"]


def test_missing_or_empty_include_fails(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(".include nowhere.spice\n")
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.subckt_netlist_files(top)
    top.write_text("* no includes\n")
    with pytest.raises(mismatch.MismatchError, match="no file"):
        mismatch.subckt_netlist_files(top)
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.subckt_netlist_files(tmp_path / "absent.spice")


def test_ngspice_takes_the_instance_parameter(tmp_path):
    """Drain currents of three equal devices, two of them shifted by 30 mV."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")
    (tmp_path / "check.sp").write_text(f"""delvtrand check
.include {root}/asap7/models/ngspice/7nm_TT.pm
vg g 0 0.35
v0 d0 0 0.7
vplus dplus 0 0.7
vminus dminus 0 0.7
N0 d0 g 0 0 nmos_lvt nfin=2 l=20n
Nplus dplus g 0 0 nmos_lvt nfin=2 l=20n delvtrand=0.03
Nminus dminus g 0 0 nmos_lvt nfin=2 l=20n delvtrand=-0.03
.control
op
print i(v0) i(vplus) i(vminus)
.endc
.end
""")
    output = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    currents = {name: -float(value) for name, value in re.findall(r"i\((v\w+)\) = (\S+)", output)}
    print("drain currents:", currents)
    assert set(currents) == {"v0", "vplus", "vminus"}
    # This model subtracts delvtrand from the threshold magnitude
    assert currents["vplus"] > 1.2 * currents["v0"]
    assert currents["vminus"] < 0.8 * currents["v0"]
    assert math.log(currents["vplus"] / currents["vminus"]) > 0.5
