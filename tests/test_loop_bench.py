# The loop bench's filter reading and periodic orbit

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def filter_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{CASES / "lpf_leaf.spice"}"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.2")
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.8")
    return {"SIGNOFF_NETLIST": str(netlist)}


def test_filter_values_follow_the_corner_scales(filter_netlist):
    print("R1 3k and C1 16p at rscale 1.2 and cscale 0.8")
    values = loop.lpf_values(filter_netlist)
    assert values["r1"] == pytest.approx(3.6e3)
    assert values["r2"] == pytest.approx(4.8e3)
    assert values["c1"] == pytest.approx(12.8e-12)
    assert values["c2"] == pytest.approx(1.44e-12)
    assert values["c3"] == pytest.approx(0.64e-12)


def test_filter_reading_refuses_a_leaf_without_r1(tmp_path, monkeypatch):
    leaf = tmp_path / "lpf.spice"
    leaf.write_text((CASES / "lpf_leaf.spice").read_text().replace("R1 vc vx", "R9 vc vx"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{leaf}"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(loop.BenchError, match="no R1"):
        loop.lpf_values({"SIGNOFF_NETLIST": str(netlist)})


def test_orbit_means_carry_the_auxiliary_current_in_r1(filter_netlist):
    print("charges with no net sum: vx sits R1 times the mean current into vx above vc; vctrl averages the level")
    for into_vx in (+1e-15, -2e-15):
        charges = np.array([[-4 * into_vx, into_vx], [0.5 * into_vx, into_vx], [0.5 * into_vx, into_vx]])
        places, mean = loop.orbit(filter_netlist, charges, 0.45)
        current = into_vx * 3 / (3 * loop.REFERENCE_PERIOD)
        assert mean[2] == pytest.approx(0.45, abs=1e-9)
        # vc's sawtooth is sampled 40 times a cycle, so its mean is good to some 10 uV
        assert mean[0] == pytest.approx(0.45, abs=5e-5)
        assert mean[1] - mean[0] == pytest.approx(3.6e3 * current, rel=0.02)
        print(f"  {into_vx * 1e15:+.0f} fC a cycle into vx: vx - vc {1e3 * (mean[1] - mean[0]):+.3f} mV")
        print("  the big step into vc at the first place leaves vc furthest the other way just before it")
        assert (np.argmax if into_vx > 0 else np.argmin)(places[:, 0]) == 0
