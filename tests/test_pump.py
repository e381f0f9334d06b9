# Pump bench figures, plateaus and netlist reading

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from measure import signals, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UA = 1e-6


def currents(main_up=40, main_dn=-40, aux_up=-30, aux_dn=30):
    return {"main_up": main_up * UA, "main_dn": main_dn * UA, "aux_up": aux_up * UA, "aux_dn": aux_dn * UA}


# Net and single errors

def test_nominal_currents_give_no_error():
    assert pump.net_error_pct(currents()) == {"net_up": pytest.approx(0), "net_dn": pytest.approx(0)}
    assert all(value == pytest.approx(0) for value in pump.each_error_pct(currents()).values())


def test_drift_of_five_percent_in_both_pumps_gives_35_percent_net():
    """The main source falls 5% while the auxiliary sink rises 5%: 4 x 5% + 3 x 5%."""
    drifted = currents(main_up=40 * 0.95, aux_up=-30 * 1.05, main_dn=-40 * 0.95, aux_dn=30 * 1.05)
    errors = pump.net_error_pct(drifted)
    print("net errors:", errors)
    assert errors["net_up"] == pytest.approx(35.0)
    assert errors["net_dn"] == pytest.approx(35.0)
    assert pump.net_currents(drifted)["net_up"] == pytest.approx(6.5 * UA)
    assert max(pump.each_error_pct(drifted).values()) == pytest.approx(5.0)


def test_drift_in_step_cancels_in_the_net():
    """Both pumps 5% high keep the net at 1.05 of nominal: 5% error, not 35%."""
    drifted = currents(main_up=42, aux_up=-31.5, main_dn=-42, aux_dn=31.5)
    assert pump.net_error_pct(drifted)["net_up"] == pytest.approx(5.0)


def test_each_error_known_answers():
    errors = pump.each_error_pct(currents(main_up=44, main_dn=-38, aux_up=-33, aux_dn=27))
    assert errors == {"main_up": pytest.approx(10.0), "main_dn": pytest.approx(5.0),
                      "aux_up": pytest.approx(10.0), "aux_dn": pytest.approx(10.0)}


def test_a_swapped_sign_is_caught():
    """An auxiliary current read with the wrong sign adds instead of subtracting."""
    assert pump.net_error_pct(currents(aux_up=30))["net_up"] == pytest.approx(600.0)
    assert pump.each_error_pct(currents(aux_dn=-30))["aux_dn"] == pytest.approx(200.0)


def test_a_factor_of_two_is_caught():
    assert pump.each_error_pct(currents(main_up=80))["main_up"] == pytest.approx(100.0)
    assert pump.net_error_pct(currents(main_up=80))["net_up"] == pytest.approx(400.0)


@pytest.mark.parametrize("bad", [{"main_up": 40 * UA}, dict(currents(), aux_dn=float("nan"))])
def test_missing_or_garbled_currents_fail(bad):
    with pytest.raises(signals.MeasureError):
        pump.net_error_pct(bad)
    with pytest.raises(signals.MeasureError):
        pump.each_error_pct(bad)


def test_relative_change_against_the_nominal_run():
    changes = pump.relative_pct(currents(main_up=42, aux_up=-31), currents())
    assert changes["main_up"] == pytest.approx(5.0)
    assert changes["aux_up"] == pytest.approx(-100 / 30)
    assert changes["net_up"] == pytest.approx(10.0)
    with pytest.raises(signals.MeasureError):
        pump.relative_pct(currents(), currents(main_up=0, aux_up=0))


# Worst seed

def results(first, second):
    return {1: {0.2: currents(), 0.5: first}, 2: {0.2: second, 0.5: currents()}}


def test_worst_is_found_in_both_orders():
    high, low = currents(main_up=46), currents(main_up=43)
    value, seed, level, name = pump.worst(results(high, low), pump.each_error_pct)
    assert (value, seed, level, name) == (pytest.approx(15.0), 1, 0.5, "main_up")
    value, seed, level, name = pump.worst(results(low, high), pump.each_error_pct)
    assert (value, seed, level, name) == (pytest.approx(15.0), 2, 0.2, "main_up")


def test_worst_net_takes_up_and_down_apart():
    down = currents(main_dn=-44)
    value, seed, level, name = pump.worst({7: {0.35: down}}, pump.net_error_pct)
    assert (value, seed, name) == (pytest.approx(40.0), 7, "net_dn")


def test_worst_of_nothing_fails():
    with pytest.raises(signals.MeasureError):
        pump.worst({}, pump.each_error_pct)
    with pytest.raises(signals.MeasureError):
        pump.worst({1: {}}, pump.each_error_pct)


# Plateau of an event

def step_wave():
    time = np.linspace(0, 3e-9, 301)
    current = np.where((time > 0.3e-9) & (time < 1.5e-9), 40 * UA, 0.0)
    return time, current


def test_plateau_known_answer():
    time, current = step_wave()
    assert pump.plateau(time, current, (0.9e-9, 1.4e-9)) == pytest.approx(40 * UA)
    assert pump.plateau(time, 2 * current, (0.9e-9, 1.4e-9)) == pytest.approx(80 * UA)


def test_unsettled_plateau_fails():
    time = np.linspace(0, 3e-9, 301)
    ramp = 40 * UA * (1 + 0.02 * time / 1e-9)
    with pytest.raises(signals.MeasureError, match="not settled"):
        pump.plateau(time, ramp, (0.9e-9, 1.9e-9))
    time, current = step_wave()
    with pytest.raises(signals.MeasureError, match="not settled"):
        pump.plateau(time, current, (1.0e-9, 2.0e-9))


@pytest.mark.parametrize("window", [(2.5e-9, 3.5e-9), (1.0e-9, 1.0e-9), (-1e-9, 0.5e-9)])
def test_plateau_outside_the_run_fails(window):
    time, current = step_wave()
    with pytest.raises(signals.MeasureError):
        pump.plateau(time, current, window)


def test_plateau_of_garbled_data_fails():
    time, current = step_wave()
    current[150] = np.nan
    with pytest.raises(signals.MeasureError, match="NaN"):
        pump.plateau(time, current, (0.9e-9, 1.4e-9))
    with pytest.raises(signals.MeasureError):
        pump.plateau(time[::-1], current, (0.9e-9, 1.4e-9))
    with pytest.raises(signals.MeasureError):
        pump.plateau(time[:10], current, (0.9e-9, 1.4e-9))
    sparse = np.array([0.0, 1e-9, 3e-9])
    with pytest.raises(signals.MeasureError, match="fewer"):
        pump.plateau(sparse, np.full(3, 40 * UA), (1.1e-9, 1.4e-9))


VDD = 0.7


def event_data(main_up=40, aux_up=-30, main_dn=-40, aux_dn=30, seed=1):
    """One level of an event run: an up instance and a down instance that switch on after the edge."""
    time = np.linspace(0, pump.STOP, 301)
    on = time > 0.1e-9
    data = {"time": time}
    for kind, main, aux in (("up", main_up, aux_up), ("dn", main_dn, aux_dn)):
        suffix = pump.suffix_of(seed, kind, 0)
        data[f"i(vc_{suffix})"] = np.where(on, main * UA, 0.0)
        data[f"i(vx_{suffix})"] = np.where(on, aux * UA, 0.0)
        data[f"i(vmeter_{suffix})"] = np.full_like(time, (10 if kind == "up" else 12) * UA)
        for line in ("up", "dn"):
            data[f"v({line}_{suffix})"] = np.where(on & (line == kind), VDD, 0.0)
    return data


def test_event_currents_read_each_instance():
    values = pump.event_currents(event_data(41, -31, -39, 29), 1, 0, VDD)
    print("event currents:", values)
    assert values["main_up"] == pytest.approx(41 * UA)
    assert values["aux_up"] == pytest.approx(-31 * UA)
    assert values["main_dn"] == pytest.approx(-39 * UA)
    assert values["aux_dn"] == pytest.approx(29 * UA)
    assert values["icp"] == pytest.approx(11 * UA)


def test_swapped_instances_are_caught():
    """The down instance's currents read as the up event's have the wrong signs."""
    data = event_data()
    for kind, other in (("up", "dn"), ("dn", "up")):
        for vector in ("i(vc_{})", "i(vx_{})"):
            data[vector.format(pump.suffix_of(1, kind, 0))] = event_data()[vector.format(pump.suffix_of(1, other, 0))]
    with pytest.raises(signals.MeasureError, match="missing"):
        pump.event_currents(data, 1, 0, VDD)


@pytest.mark.parametrize("missing", [dict(main_dn=0), dict(aux_up=30), dict(main_up=5)])
def test_missing_event_fails(missing):
    with pytest.raises(signals.MeasureError, match="missing"):
        pump.event_currents(event_data(**missing), 1, 0, VDD)


@pytest.mark.parametrize("kind, line, change, message", [
    ("up", "up", "start", "not clear"),
    ("dn", "up", "start", "not clear"),
    ("up", "up", "drop", "falls"),
    ("dn", "dn", "drop", "falls"),
    ("up", "dn", "rise", "rises"),
    ("dn", "up", "rise", "rises"),
])
def test_detector_lines_are_checked(kind, line, change, message):
    data = event_data()
    time = data["time"]
    vector = f"v({line}_{pump.suffix_of(1, kind, 0)})"
    if change == "start":
        data[vector][0] = VDD
    elif change == "drop":
        data[vector] = np.where(time > pump.WINDOW[0] + 0.1e-9, 0.0, data[vector])
    else:
        data[vector] = np.where(time > pump.WINDOW[0] + 0.1e-9, VDD, data[vector])
    with pytest.raises(signals.MeasureError, match=message):
        pump.event_currents(data, 1, 0, VDD)


# Start state from a raw file

def raw_file(path, names, rows, flags="real"):
    """A binary raw file as ngspice writes it, with the given vectors and points."""
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes())
    return path


def test_state_at_the_first_and_last_point(tmp_path):
    names = ["time", "v(ibias_nominal_up0)", "v(n.xpump_nominal_up0.nmn#di)", "i(vc_nominal_up0)"]
    path = raw_file(tmp_path / "run.raw", names, [[0.0, 0.27, 0.01, 1e-9], [1e-10, 0.28, 0.02, 2e-9]])
    assert pump.read_state(path) == {"ibias_nominal_up0": 0.27, "n.xpump_nominal_up0.nmn#di": 0.01}
    assert pump.read_state(path, last=True) == {"ibias_nominal_up0": 0.28, "n.xpump_nominal_up0.nmn#di": 0.02}


def test_a_garbled_raw_file_fails(tmp_path):
    names = ["time", "v(a)"]
    with pytest.raises(spice.SimulationError, match="missing"):
        pump.read_state(tmp_path / "none.raw")
    path = raw_file(tmp_path / "short.raw", names, [[0.0, 0.3], [1e-10, 0.3]])
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(spice.SimulationError, match="bytes"):
        pump.read_state(path)
    with pytest.raises(spice.SimulationError, match="real"):
        pump.read_state(raw_file(tmp_path / "complex.raw", names, [[0.0, 0.3]], flags="complex"))
    with pytest.raises(spice.SimulationError, match="finite"):
        pump.read_state(raw_file(tmp_path / "nan.raw", names, [[0.0, np.nan]]))
    with pytest.raises(spice.SimulationError, match="finite"):
        pump.read_state(raw_file(tmp_path / "late.raw", names, [[1e-12, 0.3]]))
    text = tmp_path / "text.raw"
    text.write_text("Title: * test\nNo. Variables: 2\nValues:\n0 0.0\n 0.3\n")
    with pytest.raises(spice.SimulationError, match="binary"):
        pump.read_state(text)


def test_start_guesses_rename_each_instance_and_skip_held_nodes():
    state = {"ibias_nominal_up0": 0.27, "n.xpump_nominal_up0.nmn#di": 0.01, "xpump_nominal_up0.vbp": 0.42,
             "vc_nominal_up0": 0.2, "xbias_nominal_up0.g": 0.53, "ibias_nominal_up1": 0.5,
             "ibias_nominal_up01": 0.9}
    lines = pump.start_guesses(state, [("nominal_up0", "s7_dn0")])
    assert lines == (".nodeset v(ibias_s7_dn0)=0.27 v(n.xpump_s7_dn0.nmn#di)=0.01 "
                     "v(xpump_s7_dn0.vbp)=0.42")
    with pytest.raises(pump.BenchError, match="nominal_up2"):
        pump.start_guesses(state, [("nominal_up2", "s7_up2")])


def test_start_guesses_split_long_lines():
    state = {f"xpump_nominal_up0.n{index}": 0.1 for index in range(pump.NODESET_WIDTH + 1)}
    lines = pump.start_guesses(state, [("nominal_up0", "s1_up0")]).split("\n")
    assert [line.count("v(") for line in lines] == [pump.NODESET_WIDTH, 1]


def test_each_event_instance_takes_its_own_edge():
    texts = {cell: (CASES / "pump_leaf.spice").read_text().split("\n", 1)[1] for cell in ("pump",)}
    texts["bias"] = ".subckt bias ref en icp ilim iring vmid vlo vhi vdd vss\n.ends"
    texts["pfd"] = ".subckt pfd ref fdiv en up upb dn dnb vdd vss\n.ends"
    up = pump.stage("s1_up0", 1, 0.2, "up", texts, (0.5, 0.35)).split("\n")
    down = pump.stage("s1_dn0", 1, 0.2, "dn", texts, (0.5, 0.35)).split("\n")
    assert "rref_s1_up0 ref_event ref_s1_up0 50" in up and "rdiv_s1_up0 held_low fdiv_s1_up0 1k" in up
    assert "rref_s1_dn0 held_low ref_s1_dn0 50" in down and "rdiv_s1_dn0 divider_event fdiv_s1_dn0 1k" in down
    assert ".ic v(xbias_s1_up0.g)=0.5000000 v(xbias_s1_up0.a)=0.3500000" in up


# Bias orbit steps

def test_a_large_move_is_limited_along_its_direction():
    move = pump.limited(np.array([-40e-3, 10e-3]))
    assert move == pytest.approx([-10e-3, 2.5e-3])
    assert pump.limited(np.array([1e-3, -2e-3])) == pytest.approx([1e-3, -2e-3])


def test_convergence_needs_both_nodes():
    assert pump.converged(np.array([10e-6, 0.5e-3]))
    assert not pump.converged(np.array([30e-6, 0.5e-3]))
    assert not pump.converged(np.array([-30e-6, 0.0]))
    assert not pump.converged(np.array([10e-6, -2e-3]))


def test_newton_step_solves_a_linear_map():
    jacobian = np.array([[-0.2, 0.05], [0.1, -0.3]])
    offset = np.array([1e-3, -2e-3])
    steps = pump.newton_steps({"s1": jacobian @ offset}, jacobian)
    assert steps["s1"] == pytest.approx(-offset)


def test_broyden_update_learns_the_true_jacobian_along_a_step():
    true = np.array([[-0.2, 0.05], [0.1, -0.3]])
    guess = np.array([[-0.1, 0.0], [0.0, -0.1]])
    move = np.array([1e-3, 0.0])
    updated = pump.broyden(guess, move, true @ move)
    assert updated @ move == pytest.approx(true @ move)
    assert updated[:, 1] == pytest.approx(guess[:, 1])


@pytest.mark.parametrize("jacobian", [np.zeros((2, 2)), np.array([[1.0, np.nan], [0.0, 1.0]]), np.eye(3)])
def test_bad_jacobian_fails(jacobian):
    with pytest.raises(signals.MeasureError):
        pump.newton_steps({"s1": np.array([1e-3, 0.0])}, jacobian)


def test_bad_residual_fails():
    with pytest.raises(signals.MeasureError):
        pump.newton_steps({"s1": np.array([np.nan, 0.0])}, np.eye(2))


# Netlist reading

def test_ports_come_from_the_subckt_line():
    text = (CASES / "pump_leaf.spice").read_text().split("\n", 1)[1]
    assert pump.ports(text) == ["up", "upb", "dn", "dnb", "aux_en", "cal", "trim0", "trim1", "trim2",
                                "ibias", "vc", "vx", "vdd", "vss"]
    older = text.replace(" aux_en cal ", " aux_en ", 1)
    assert "cal" not in pump.ports(older)


def test_instance_connects_by_name_in_the_leaf_order():
    order = ["vc", "up", "vdd"]
    assert pump.instance("pump_a", "pump_s1", order, {"up": "u", "vc": "c", "vdd": "vdd"}) == \
        "xpump_a c u vdd pump_s1"
    line = pump.instance("pump_a", "pump_nominal", ["up", "cal"], pump.pump_nets("a"))
    assert line == "xpump_a up_a 0 pump_nominal"


def test_a_port_the_bench_does_not_drive_fails():
    with pytest.raises(pump.BenchError, match="calx"):
        pump.instance("pump_a", "pump_s1", ["up", "calx"], pump.pump_nets("a"))


def test_trim_three_drives_the_low_two_bits():
    nets = pump.pump_nets("a")
    assert (nets["trim0"], nets["trim1"], nets["trim2"]) == ("vdd", "vdd", "0")
    assert nets["cal"] == "0" and nets["aux_en"] == "vdd"


def test_internal_nets_of_a_leaf():
    text = (CASES / "pump_leaf.spice").read_text().split("\n", 1)[1]
    assert pump.internal_nets(text) == ["msrc", "vbp", "msrc_sw", "diode0", "vdump"]


def test_a_leaf_line_it_cannot_read_fails():
    with pytest.raises(pump.BenchError, match="cannot read"):
        pump.internal_nets(".subckt x a b\nB1 a b v=1\n.ends\n")
    with pytest.raises(pump.BenchError, match="subckt"):
        pump.ports("N1 a b c d nmos_lvt\n")


def test_leaves_are_read_from_the_included_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    (tmp_path / "pfd.spice").write_text(".subckt pfd ref fdiv en up upb dn dnb vdd vss\n.ends\n")
    (tmp_path / "bias.spice").write_text(".subckt bias ref en icp ilim iring vmid vlo vhi vdd vss\n.ends\n")
    netlist.write_text(f'.include "{CASES / "pump_leaf.spice"}"\n.include pfd.spice\n')
    with pytest.raises(pump.BenchError, match="bias"):
        pump.leaves(netlist)
    netlist.write_text(netlist.read_text() + ".include bias.spice\n")
    texts = pump.leaves(netlist)
    assert sorted(texts) == ["bias", "pfd", "pump"]
    assert texts["pump"].startswith(".subckt pump up upb")


def test_variant_renames_and_draws():
    text = (CASES / "pump_leaf.spice").read_text().split("\n", 1)[1]
    nominal = pump.variant(text, "pump", None)
    drawn = pump.variant(text, "pump", 4)
    assert nominal.startswith(".subckt pump_nominal up ") and "delvtrand" not in nominal
    assert drawn.startswith(".subckt pump_s4 up ") and drawn.count("delvtrand=") == 5
