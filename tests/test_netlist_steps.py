# Wire loads and kit cells of the netlist step

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "kit"))

import kitcells  # noqa: E402
import wireload  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_every_local_net_gets_one_wire_load():
    text = wireload.add_wire_loads((CASES / "leaf.spice").read_text())
    loads = [line.split() for line in text.splitlines() if line.startswith("Cwire_")]
    print("wire loads:", [words[1] for words in loads])
    assert sorted(words[1] for words in loads) == ["a", "en", "mid", "out", "y"]
    assert all(words[2] == "vss" and words[3] == "{cwire}" for words in loads)
    assert text.index("Cwire_") < text.index(".ends")


def test_supplies_carry_no_wire_load():
    text = wireload.add_wire_loads((CASES / "leaf.spice").read_text())
    nets = [line.split()[1] for line in text.splitlines() if line.startswith("Cwire_")]
    assert "vdd" not in nets and "vss" not in nets and "0" not in nets


def test_foreign_element_in_a_leaf_fails():
    with pytest.raises(ValueError, match="B1"):
        wireload.add_wire_loads((CASES / "leaf_with_source.spice").read_text())


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError, match="subckt"):
        wireload.add_wire_loads("N1 a b c d nmos_lvt nfin=2 l=20n\n")


def test_kit_cells_get_osdi_names():
    cdl = (".SUBCKT BUFx2_ASAP7_75t_L A VDD VSS Y\n"
           "MM3 Y AN VSS VSS nmos_lvt w=162.00n l=20n nfin=6\n.ENDS\n"
           ".SUBCKT OTHER A Y\nMM1 Y A 0 0 nmos_lvt w=1n l=20n nfin=1\n.ENDS\n")
    text = kitcells.extract(cdl, ["BUFx2_ASAP7_75t_L"])
    assert "NM3 Y AN VSS VSS nmos_lvt l=20n nfin=6" in text
    assert "OTHER" not in text and "w=" not in text


def test_missing_kit_cell_fails():
    with pytest.raises(ValueError, match="nokit_cell"):
        kitcells.extract(".SUBCKT BUFx2_ASAP7_75t_L A Y\n.ENDS\n", ["nokit_cell"])
