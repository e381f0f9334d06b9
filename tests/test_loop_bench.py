# Loop bench: netlist reading, band choice, edges and the settling estimate

import string
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from measure import signals  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def filter_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{CASES / "lpf_leaf.spice"}"\n')
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.2")
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.8")
    return {"SIGNOFF_NETLIST": str(netlist)}


def params_with(bands, levels=(0.222, 0.35, 0.483)):
    """Params whose ring table follows f = f0 (1 + (v - 0.35)) in each band, f0 given by band."""
    grid = list(np.round(np.arange(0.1, 0.61, 0.05), 3))
    return {"f_ref": 250e6, "vdd": 0.7,
            "ring": {"vc": grid, "f": [[f0 * (1 + (v - 0.35)) for v in grid] for f0 in bands]},
            "levels": dict(zip(("lo", "mid", "hi"), levels)),
            "pump": {"vc": [0.2, 0.35, 0.5], "main_up": [40e-6] * 3, "aux_up": [30e-6] * 3},
            "filter": {"r1": 3.0e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4.0e3, "c3": 0.8e-12}}


def test_filter_values_follow_the_corner_scales(filter_netlist):
    print("R1 3k and C1 16p at rscale 1.2 and cscale 0.8")
    values = loop.lpf_values(filter_netlist)
    assert values["r1"] == pytest.approx(3.6e3)
    assert values["r2"] == pytest.approx(4.8e3)
    assert values["c1"] == pytest.approx(12.8e-12)
    assert values["c2"] == pytest.approx(1.44e-12)
    assert values["c3"] == pytest.approx(0.64e-12)


def test_filter_reading_refuses_a_leaf_without_r1(tmp_path):
    leaf = tmp_path / "lpf.spice"
    leaf.write_text((CASES / "lpf_leaf.spice").read_text().replace("R1 vc vx", "R9 vc vx"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{leaf}"\n')
    with pytest.raises(loop.BenchError, match="no R1"):
        loop.lpf_values({"SIGNOFF_NETLIST": str(netlist)})
    print("a netlist that includes a missing file fails")
    netlist.write_text(f'.include "{tmp_path / "nothing.spice"}"\n')
    with pytest.raises(loop.BenchError, match="missing"):
        loop.lpf_values({"SIGNOFF_NETLIST": str(netlist)})


def test_subcircuits_join_continuations_and_skip_comments():
    cells = loop.subcircuits((CASES / "loop_top.spice").read_text())
    print("the top's ports, continuation included, and its instances in order")
    assert cells["sinter_tile"]["ports"][:3] == ["ref", "clk_out", "fdiv"]
    assert cells["sinter_tile"]["ports"][-2:] == ["vdd", "vss"]
    assert len(cells["sinter_tile"]["ports"]) == 26
    assert [line.split()[0] for line in cells["sinter_tile"]["body"]] == [
        "xbias", "xpfd", "xpump", "xlpf", "xring", "xout", "xdiv"]


def test_settle_cell_swaps_the_ring_and_divider_for_behavioural_ones(monkeypatch):
    monkeypatch.setattr(loop, "TOP", CASES / "loop_top.spice")
    cells = loop.subcircuits((CASES / "loop_leaves.spice").read_text())
    text = loop.settle_cell(cells)
    lines = text.splitlines()
    print("\n".join(lines))
    assert lines[0].startswith(".subckt settle_tile ref clk_out fdiv")
    assert lines[0].endswith(" vdd vss")
    assert "xdiv ring_out divider_out r0 r1 r2 r3 e3 e4 behav_divider count=7 vdd={vdd}" in lines
    assert "xring vctrl ring_out behav_ring" in lines
    assert "vload_ilim ilim vss 0.35" in lines and "vload_iring iring vss 0.35" in lines
    assert any(line.startswith("xbuffer_divider divider_drive vdd vss fdiv ") for line in lines)
    assert not any(line.endswith(" ring") or line.endswith(" divider") or line.endswith(" outbuf")
                   for line in lines)
    assert any(line.startswith("xpump ") for line in lines)


def test_a_top_instance_with_the_wrong_port_count_fails(monkeypatch, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text((CASES / "loop_top.spice").read_text().replace("xring vctrl band0", "xring band0"))
    monkeypatch.setattr(loop, "TOP", top)
    cells = loop.subcircuits((CASES / "loop_leaves.spice").read_text())
    with pytest.raises(loop.BenchError, match="connects 9 nets"):
        loop.settle_cell(cells)


def test_top_nets_refuse_a_port_the_bench_does_not_drive():
    assert loop.top_nets(["ref", "vdd", "vss"]) == "ref vdd 0"
    with pytest.raises(loop.BenchError, match="vforce"):
        loop.top_nets(["ref", "vforce", "vss"])


def test_band_choice_takes_vc_nearest_mid_among_bracketing_bands():
    print("bands at 2.9, 3.2 and 3.5 GHz at 0.35 V, target 3.2 GHz: all three bracket it, band 1 is at mid")
    band, vc = loop.choose_band(params_with([2.9e9, 3.2e9, 3.5e9]), 3.2e9)
    assert band == 1 and vc == pytest.approx(0.35, abs=1e-6)
    print("in either order of the other two, the band nearest mid wins")
    band, vc = loop.choose_band(params_with([3.05e9, 3.3e9, 3.6e9]), 3.2e9)
    assert band == 1 and vc == pytest.approx(0.35 + (3.2 / 3.3 - 1), abs=1e-4)
    band, _ = loop.choose_band(params_with([2.8e9, 3.12e9, 3.32e9]), 3.2e9)
    assert band == 1
    print("no band brackets 4.5 GHz")
    with pytest.raises(loop.BenchError, match="no band"):
        loop.choose_band(params_with([2.9e9, 3.2e9, 3.5e9]), 4.5e9)


def test_log_slope_of_a_known_table():
    params = params_with([3.2e9])
    print("f0 (1 + (v - 0.35)) has K_VCO/f of 1 per volt at 0.35 V and 1/1.1 at 0.45 V")
    assert loop.log_slope(params, 0, 0.35) == pytest.approx(1.0, rel=1e-3)
    assert loop.log_slope(params, 0, 0.45) == pytest.approx(1 / 1.1, rel=1e-3)


def test_settle_estimate_grows_with_the_start_error_and_falls_with_gain():
    params = params_with([3.2e9])
    small = loop.settle_estimate(params, 0, 0.35, -1000, 100e-12, 10)
    large = loop.settle_estimate(params, 0, 0.35, -6000, 350e-12, 10)
    print(f"-1000 ppm and 100 ps: {small * 1e9:.0f} ns; -6000 ppm and 350 ps: {large * 1e9:.0f} ns")
    assert 100e-9 < small < large < loop.ESTIMATE_SPAN
    strong = params_with([3.2e9])
    strong["pump"]["main_up"] = [56e-6] * 3
    strong["pump"]["aux_up"] = [42e-6] * 3
    assert loop.settle_estimate(strong, 0, 0.35, -1000, 100e-12, 10) < small
    print("a loop started in lock needs no time")
    assert loop.settle_estimate(params, 0, 0.35, 0, 0.0, 10) == 0.0


def test_pair_edges_matches_each_reference_edge_with_its_divider_edge():
    reference = 1e-9 + np.arange(6) * 4e-9
    divider = np.concatenate([[reference[0] - 3.5e-9], reference + np.array([0.3, -0.5, 0.1, 0.6, -0.2, 0.0]) * 1e-9,
                              [reference[-1] + 4e-9]])
    index = loop.pair_edges(reference, divider, "test")
    assert list(index) == [1, 2, 3, 4, 5, 6]
    print("a divider edge missing under a reference edge fails")
    with pytest.raises(signals.MeasureError, match="pair"):
        loop.pair_edges(reference, np.delete(divider, 3), "test")


def test_commanded_ratio_decodes_the_bits_and_refuses_a_midlevel():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    bits = {f"v(ratio{bit})": np.full(4, 0.7 * (13 >> bit & 1)) for bit in range(5)}
    data = dict(bits, time=time)
    assert list(loop.commanded(data, np.array([0.5e-9, 2.5e-9]), 0.7)) == [13, 13]
    print("ratio 13 is 01101; bit 4 at mid-level fails")
    data["v(ratio4)"] = np.full(4, 0.35)
    with pytest.raises(signals.MeasureError, match="between levels"):
        loop.commanded(data, np.array([0.5e-9]), 0.7)


def test_reference_pwl_has_20_ps_edges_half_a_period_high():
    text = loop.reference_pwl([1e-9, 5e-9], 4e-9)
    values = [word for word in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == ("0", "0")
    assert [float(point[0]) for point in points[1:5]] == pytest.approx([1e-9, 1.02e-9, 3e-9, 3.02e-9])
    assert [point[1] for point in points[1:5]] == ["0", "{vdd}", "{vdd}", "0"]


def test_ratio_code_of_the_loop_ratio():
    assert loop.ratio_code(12.8) == (12, 52429)
    assert loop.ratio_code(16.0) == (16, 0)
    with pytest.raises(ValueError):
        loop.ratio_code(7.5)


def synthetic_run(counts, commanded, vdd=0.7):
    """Waveforms of a clock at 3.2 GHz, a divider firing after the given counts, and a ratio word per period."""
    period = 1 / 3.2e9
    time = np.arange(0, (sum(counts) + 20) * period, period / 20)
    clock = np.where((time / period) % 1 < 0.5, vdd, 0.0)
    edges = 2e-9 + period * np.concatenate([[0], np.cumsum(counts)]) + period / 4
    divider = np.zeros_like(time)
    for edge in edges:
        divider[(time >= edge) & (time < edge + period)] = vdd
    word = np.full_like(time, commanded[0])
    for edge, ratio in zip(edges, commanded):
        word[time >= edge + 50e-12] = ratio
    data = {"time": time, "v(clk_out)": clock, "v(fdiv)": divider}
    for bit in range(5):
        data[f"v(ratio{bit})"] = vdd * ((word.astype(int) >> bit) & 1)
    return data


def test_divider_check_passes_commanded_counts_and_names_a_short_period():
    print("counts 13 14 11 13 as commanded pass")
    divider, counts = loop.divider_check(synthetic_run([13, 14, 11, 13], [13, 14, 11, 13]), 0.7, 1e-9, "test")
    assert list(counts) == [13, 14, 11, 13]
    print("a period of 13 where 14 was commanded fails and is named, whichever period it is")
    with pytest.raises(loop.BenchError, match="counted 13 where the modulator commanded 14, period 1"):
        loop.divider_check(synthetic_run([13, 13, 11, 13], [13, 14, 11, 13]), 0.7, 1e-9, "test")
    with pytest.raises(loop.BenchError, match="counted 10 where the modulator commanded 11, period 2"):
        loop.divider_check(synthetic_run([13, 14, 10, 13], [13, 14, 11, 13]), 0.7, 1e-9, "test")


# Twin B less the base run at tt in the CI run of commit 229c708 (ps)
TWIN_B_TT = [0.0, 39.5, 77.8, 114.0, 144.2, 174.2, 196.5, 214.1, 234.8, 240.2, 256.1, 260.2, 261.5, 269.9, 266.8,
             272.0, 266.5, 262.0, 257.7, 253.3, 255.6]


def test_twin_correction_of_the_right_sign_passes_and_the_wrong_one_fails():
    step = 40e-12
    print("the tt answer, up to 272 ps and back to 256 ps, passes")
    loop.judge_correction(np.array(TWIN_B_TT) * 1e-12, step)
    print("an open loop, 40 ps more every cycle, fails")
    with pytest.raises(loop.BenchError, match="did not turn"):
        loop.judge_correction(np.arange(21) * step, step)
    print("a loop of the wrong sign, growing faster every cycle, fails")
    with pytest.raises(loop.BenchError, match="did not turn"):
        loop.judge_correction(step * (np.exp(0.2 * np.arange(21)) - 1) / 0.2, step)
    print("a lag that stays at its peak fails")
    with pytest.raises(loop.BenchError, match="did not turn"):
        loop.judge_correction(np.minimum(np.arange(21) * step, 272e-12), step)


def test_twin_correction_needs_the_step_with_its_sign_and_size():
    step = 40e-12
    answer = np.array(TWIN_B_TT) * 1e-12
    print("the same answer against a step of twice or half the size, or of the other sign, fails")
    for wrong in (2 * step, step / 2.5, -step):
        with pytest.raises(loop.BenchError, match="after the first cycle"):
            loop.judge_correction(answer, wrong)
    print("the answer with its sign swapped fails")
    with pytest.raises(loop.BenchError, match="after the first cycle"):
        loop.judge_correction(-answer, step)
    print("five compares are too few")
    with pytest.raises(loop.BenchError, match="too few"):
        loop.judge_correction(answer[:5], step)


def test_step_cell_puts_the_bias_reference_on_its_own_port(monkeypatch):
    monkeypatch.setattr(loop, "TOP", CASES / "loop_top.spice")
    cells = loop.subcircuits((CASES / "loop_leaves.spice").read_text())
    lines = loop.step_cell(cells).splitlines()
    print("\n".join(lines))
    assert lines[0].startswith(".subckt step_tile ref clk_out fdiv") and lines[0].endswith(" vdd vss ref_bias")
    assert "xbias ref_bias bias_en icp ilim iring vmid vlo vhi vdd vss bias" in lines
    print("the detector keeps the top's reference, and every other instance is as in the top")
    assert "xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd" in lines
    assert sum(line.split()[0] in ("xpump", "xlpf", "xring", "xout", "xdiv") for line in lines) == 5
    assert sum(" ref " in f" {line} " for line in lines[1:]) == 1


def test_step_cell_refuses_a_bias_leaf_off_the_top_reference(monkeypatch, tmp_path):
    top = tmp_path / "top.sp"
    top.write_text((CASES / "loop_top.spice").read_text().replace("xbias ref bias_en", "xbias fdiv bias_en"))
    monkeypatch.setattr(loop, "TOP", top)
    cells = loop.subcircuits((CASES / "loop_leaves.spice").read_text())
    with pytest.raises(loop.BenchError, match="ref port"):
        loop.step_cell(cells)


def compare_run(cycles, vx_at, vdd=0.7, period=4e-9, first=5e-9):
    """Waveforms of a reference from first, a divider counting 13 a period and a vx of vx_at(time)."""
    counts = [13] * (cycles + 1)
    data = synthetic_run(counts, counts, vdd)
    time = data["time"]
    reference = first + period * np.arange(cycles + 1)
    ref = np.zeros_like(time)
    for edge in reference:
        ref[(time >= edge) & (time < edge + period / 2)] = vdd
    data["v(ref)"] = ref
    data["v(xtop.vx)"] = vx_at(time)
    return data


def test_quiet_vx_is_read_half_a_period_after_each_reference_edge():
    period = 4e-9
    data = compare_run(6, lambda time: 0.3 + 1e6 * time)
    reference = loop.rising_edges(data["time"], data["v(ref)"], 0.7, 0.0, 3)
    compares, counts, _ = loop.run_compares(data, 0.7, reference[0], 4, "test")
    assert list(counts) == [13, 13, 13]
    np.testing.assert_allclose(compares, reference[:4])
    vx = loop.quiet_vx(data, 0.7, compares)
    print("vx grows 1 mV a ns; each sample sits 2 ns after its reference edge, not at it")
    np.testing.assert_allclose(vx, 0.3 + 1e6 * (reference[:4] + period / 2), atol=2e-5)
    assert np.all(vx - (0.3 + 1e6 * reference[:4]) > 1.9e-3)
    print("a run that ends before the last falling edge fails")
    short = {key: value[data["time"] < reference[3] + 1e-9] for key, value in data.items()}
    with pytest.raises(signals.MeasureError, match="no later time"):
        loop.quiet_vx(short, 0.7, reference[:4])


def test_agreement_takes_the_compares_after_the_step_and_both_signals(monkeypatch):
    from model import sim

    steps = np.arange(loop.TWIN_B_CYCLES + 1, dtype=float)
    transistor = {"phase": 10e-12 * steps, "vx": 0.1e-3 * steps}

    def model_run(scale_phase, scale_vx, first=0.0):
        def run(params, scenario, folder):
            assert scenario["cycles"] == loop.TWIN_B_CYCLES + 1
            phase = transistor["phase"] * scale_phase
            phase[0] = first
            return {"delta_phase_s": phase, "delta_vx": transistor["vx"] * scale_vx, "cpu_s": 0.0}
        return run

    print("a model 10% high in phase and 30% low in vx reads 10% and 30%")
    monkeypatch.setattr(sim, "run", model_run(1.1, 0.7))
    errors = loop.agreement({}, 5, transistor, "/tmp")
    assert errors["phase"] == pytest.approx(10.0) and errors["vx"] == pytest.approx(30.0)
    print("and the other way round")
    monkeypatch.setattr(sim, "run", model_run(0.7, 1.1))
    errors = loop.agreement({}, 5, transistor, "/tmp")
    assert errors["phase"] == pytest.approx(30.0) and errors["vx"] == pytest.approx(10.0)
    print("the step's own compare, where both answers start, is left out")
    monkeypatch.setattr(sim, "run", model_run(1.0, 1.0, first=1e-9))
    errors = loop.agreement({}, 5, transistor, "/tmp")
    assert errors["phase"] == pytest.approx(0.0)


def test_decks_set_xtrtol_just_before_the_transient():
    for name, template, value in (("settling", loop.SETTLE_DECK, loop.SETTLE_XTRTOL),
                                  ("whole", loop.WHOLE_DECK, loop.TRANSISTOR_XTRTOL)):
        print(f"{name} deck: set xtrtol={value} on the line above tran")
        lines = string.Template(template).safe_substitute(xtrtol=value).splitlines()
        tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
        assert len(tran) == 1 and lines[tran[0] - 1] == f"set xtrtol={value}"
    print("no .options trtol, which ngspice ignores in a deck with XSPICE devices")
    for options in (loop.SETTLE_OPTIONS, loop.TRANSISTOR_OPTIONS):
        assert "trtol" not in options


def test_cpu_report_sums_each_group_and_names_the_one_over_budget(capsys):
    def report(settle, base):
        runs = loop.Runs()
        for name, minutes in (("bias_1000ps", 0.4), ("settle", settle), ("align", 1.0), ("base", base),
                              ("twin_b", 12.0), ("settle_divider", 0.1)):
            runs.add(name, minutes * 60)
        capsys.readouterr()
        loop.cpu_report(runs)
        return capsys.readouterr().out

    print("settling run 9 and transistor runs 1 + 18 + 12 = 31 CPU minutes: both over")
    text = report(9.0, 18.0)
    assert "settling run 9.00 (budget 8)" in text and "twin 31.00 (budget 30)" in text
    assert "preparation 0.50, all 40.50" in text
    assert "the settling run used more" in text and "base run and twin used more" in text
    print("settling run 9, transistor runs 20: only the settling run is named")
    text = report(9.0, 7.0)
    assert "the settling run used more" in text and "twin used more" not in text
    print("settling run 7, transistor runs 31: only the transistor runs are named")
    text = report(7.0, 18.0)
    assert "the settling run used more" not in text and "twin used more" in text


def test_initial_solution_gives_a_nodeset_for_each_node_and_none_for_branches():
    text = (CASES / "loop_initial_solution.log").read_text()
    lines = loop.initial_solution(text).splitlines()
    print("\n".join(lines))
    assert lines == [".nodeset v(vdd)=0.665", ".nodeset v(ref_source)=0", ".nodeset v(ref)=1.00357e-10",
                     ".nodeset v(rst_n)=0.665", ".nodeset v(xtop.xdiv.xcell4.da_y)=0.0327969",
                     ".nodeset v(xtop.xdiv.f4)=4.57415e-05", ".nodeset v(xtop.xdiv.xcell4.da)=0.000147963"]


def test_initial_solution_refuses_a_missing_table_a_nan_and_a_garbled_line():
    text = (CASES / "loop_initial_solution.log").read_text()
    print("a log without the table (an operating point that failed) fails")
    with pytest.raises(signals.MeasureError, match="no initial transient solution"):
        loop.initial_solution(text.replace("Initial Transient Solution", "Last Node Voltages"))
    print("a node at nan fails and is named")
    with pytest.raises(signals.MeasureError, match="nan at xtop.xdiv.f4"):
        loop.initial_solution(text.replace("4.57415e-05", "nan"))
    print("a line with a third word, or a word for a value, fails")
    with pytest.raises(signals.MeasureError, match="unreadable line"):
        loop.initial_solution(text.replace("rst_n                                    0.665",
                                           "rst_n                                    0.665 0.7"))
    with pytest.raises(signals.MeasureError, match="unreadable value"):
        loop.initial_solution(text.replace("0.0327969", "high"))
    print("a table of branch currents alone fails")
    branches = "\n".join(line for line in text.splitlines() if not line.startswith(("vdd", "ref", "rst", "xtop")))
    with pytest.raises(signals.MeasureError, match="no node voltages"):
        loop.initial_solution(branches)


def test_nominal_start_runs_the_deck_on_the_netlist_without_mismatch(monkeypatch, tmp_path):
    ran = {}

    def fake_run(deck, folder, name):
        ran["deck"] = deck
        return (CASES / "loop_initial_solution.log").read_text(), 12.0

    monkeypatch.setattr(loop.spice, "run", fake_run)
    env = {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    seeded = tmp_path / "netlist_seed17" / "cells.spice"
    deck = (f"* title\n.include {tmp_path / 'header.spice'}\n.include {seeded}\n.options x\n\n.control\n"
            "set xtrtol=7\ntran 1p 8e-09 0 6.25e-12\nwrdata align.dat v(fdiv)\n.endc\n.end\n")
    runs = loop.Runs()
    print("a seeded deck: the start comes from the same deck on the corner's own netlist, one short transient")
    nodeset = loop.nominal_start(env, seeded, deck, runs)
    assert f".include {tmp_path / 'cells.spice'}\n" in ran["deck"] and str(seeded) not in ran["deck"]
    assert ran["deck"].endswith("\n.control\ntran 1p 1p\n.endc\n.end\n")
    assert nodeset.splitlines()[0] == ".nodeset v(vdd)=0.665" and runs.items == [("start_nominal", 12.0)]
    print("the corner's own netlist needs no start")
    ran.clear()
    assert loop.nominal_start(env, tmp_path / "cells.spice", deck, runs) == "" and not ran
    print("a deck that does not include the seeded netlist fails")
    with pytest.raises(loop.BenchError, match="exactly once"):
        loop.nominal_start(env, tmp_path / "other.spice", deck, runs)


class _Stop(Exception):
    pass


@pytest.mark.parametrize("start_fails", [False, True])
def test_align_run_takes_the_fallback_shunt_only_when_the_start_fails(monkeypatch, tmp_path, start_fails):
    decks, starts = [], []

    def fake_whole_deck(*arguments, nodeset="", options=loop.TRANSISTOR_OPTIONS):
        decks.append(options)
        return f"deck with {options}"

    def fake_nominal_start(env, netlist, text, runs):
        starts.append(text)
        if start_fails and len(starts) == 1:
            raise loop.spice.SimulationError("no operating point", 1.0)
        return ".nodeset v(vdd)=0.665"

    def fake_simulate(env, name, text, stop, data_name, nodes, runs):
        raise _Stop(text)

    monkeypatch.setattr(loop, "whole_deck", fake_whole_deck)
    monkeypatch.setattr(loop, "nominal_start", fake_nominal_start)
    monkeypatch.setattr(loop, "simulate", fake_simulate)
    settle = {"first": 1e-9}
    with pytest.raises(_Stop) as stopped:
        loop.align_run({}, {"f_ref": 250e6}, tmp_path / "cells.spice", 4, settle, 0.4, 3, loop.Runs())
    expected = loop.FALLBACK_OPTIONS if start_fails else loop.TRANSISTOR_OPTIONS
    assert str(stopped.value) == f"deck with {expected}"
    assert len(starts) == (2 if start_fails else 1)
    assert "rshunt=1e8" in loop.FALLBACK_OPTIONS and "rshunt=1e10" not in loop.FALLBACK_OPTIONS
    assert loop.FALLBACK_OPTIONS.replace("rshunt=1e8", "rshunt=1e10") == loop.TRANSISTOR_OPTIONS


# Codes from the logic's calibration

@pytest.mark.parametrize("band, trim", [(5, 4), (3, 6), (6, 1)])
def test_codes_drive_each_band_and_trim_bit(band, trim):
    levels = {line.split()[1]: line.split()[3] != "0" for line in loop.codes(band, trim=trim).splitlines()}
    assert [levels[f"band{bit}"] for bit in range(3)] == [bool(band >> bit & 1) for bit in range(3)]
    assert [levels[f"trim{bit}"] for bit in range(3)] == [bool(trim >> bit & 1) for bit in range(3)]
    assert not levels["cal"] and levels["bias_en"]


def test_loop_values_scale_the_pump_by_the_trim_step():
    params = params_with([2.0e9, 2.4e9, 2.8e9, 3.2e9])
    params.update(pump={"vc": [0.2, 0.5], "main_up": [40e-6, 40e-6], "aux_up": [-30e-6, -30e-6]},
                  filter={"r1": 3e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4e3, "c3": 0.8e-12},
                  trim_scale=[1.116 ** (code - 3) for code in range(8)])
    nominal = loop.loop_values(params, 3, 0.35)
    for trim, factor in ((4, 1.116), (2, 1 / 1.116), (3, 1.0)):
        values = loop.loop_values(dict(params, trim=trim), 3, 0.35)
        assert values["icp"] == pytest.approx(40e-6 * factor)
        assert values["alpha"] == pytest.approx(nominal["alpha"]) == pytest.approx(0.75)


def leaf_files(folder, cells):
    """One netlist file a cell, each a .subckt with one nmos_lvt device, and a cells.spice including them."""
    lines = []
    for cell in cells:
        path = folder / f"{cell}.spice"
        path.write_text(f".subckt {cell} a b vss\nN1 a b vss vss nmos_lvt l=20n nfin=2\n.ends\n")
        lines.append(f'.include "{path}"')
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    return {"SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder / "run")}


def test_seeded_netlist_draws_only_the_pump_bench_cells(tmp_path):
    env = leaf_files(tmp_path, ("pfd", "pump", "lpf", "ring", "bias", "outbuf"))
    cells = loop.seeded_netlist(env, 17)
    included = [line.split('"')[1] for line in cells.read_text().splitlines()]
    print("\n".join(included))
    drawn = {Path(path).name.split("_", 1)[1].split(".")[0] for path in included if "netlist_seed17" in path}
    assert drawn == {"pfd", "pump", "bias"}
    for path in included:
        text = Path(path).read_text()
        assert ("delvtrand" in text) == ("netlist_seed17" in path)
    assert str(tmp_path / "ring.spice") in included and str(tmp_path / "lpf.spice") in included
    print("no seed: the corner's own netlist")
    assert loop.seeded_netlist(env, None) == Path(env["SIGNOFF_NETLIST"])


def test_seeded_netlist_refuses_a_netlist_without_a_pump_bench_cell(tmp_path):
    env = leaf_files(tmp_path, ("pfd", "pump", "ring"))
    with pytest.raises(loop.BenchError, match="no leaf netlist holds bias"):
        loop.seeded_netlist(env, 17)


# Bias state for a deck's reference phase

def ramp_run(stop=600e-9, step=10e-12, columns=("v(xbias.t)",)):
    time = np.arange(0.0, stop + step / 2, step)
    return {"time": time, **{column: time / 1e-6 + index for index, column in enumerate(columns)}}


def test_orbit_state_reads_the_last_period_where_the_next_edge_is_as_far_off():
    period, stop = 4e-9, 600e-9
    data = ramp_run()
    print("run edges at 2.202 ns + k 4 ns, deck's first edge at 1.287 ns: read 3.085 ns before the end")
    state, moment = loop.orbit_state(data, ["v(xbias.t)"], 2.202e-9, 1.287e-9, period, stop)
    assert moment == pytest.approx(596.915e-9, abs=1e-15)
    assert state["v(xbias.t)"] == pytest.approx(0.596915, abs=1e-9)
    edges = 2.202e-9 + period * np.arange(151)
    assert edges[edges > moment][0] - moment == pytest.approx(1.287e-9, abs=1e-15)
    print("the other way round: run at 1.287 ns, deck at 2.202 ns, read 0.915 ns before the end")
    state, moment = loop.orbit_state(data, ["v(xbias.t)"], 1.287e-9, 2.202e-9, period, stop)
    assert state["v(xbias.t)"] == pytest.approx(0.599085, abs=1e-9)
    print("the run's own phase, a whole number of periods on, reads the last point")
    state, moment = loop.orbit_state(data, ["v(xbias.t)"], 2.202e-9, 10.202e-9, period, stop)
    assert moment == pytest.approx(stop, abs=1e-15) and state["v(xbias.t)"] == data["v(xbias.t)"][-1]


def test_orbit_state_refuses_a_short_run_and_a_missing_column():
    period, stop = 4e-9, 600e-9
    print("a run that ended at 590 ns")
    with pytest.raises(loop.BenchError, match="does not cover"):
        loop.orbit_state(ramp_run(stop=590e-9), ["v(xbias.t)"], 2.2e-9, 1.3e-9, period, stop)
    print("a run without the last period's start")
    short = ramp_run()
    short = {key: value[short["time"] > 597e-9] for key, value in short.items()}
    with pytest.raises(loop.BenchError, match="does not cover"):
        loop.orbit_state(short, ["v(xbias.t)"], 2.2e-9, 1.3e-9, period, stop)
    print("a run without one of the bias nets")
    with pytest.raises(loop.BenchError, match="no v\\(xbias.a\\)"):
        loop.orbit_state(ramp_run(), ["v(xbias.t)", "v(xbias.a)"], 2.2e-9, 1.3e-9, period, stop)


def test_settled_bias_runs_the_bias_once_a_netlist_and_moves_along_its_orbit(monkeypatch, tmp_path):
    cells = loop.subcircuits((CASES / "loop_leaves.spice").read_text())
    cells["bias"]["body"] = ["Nslow t a vss vss nmos_lvt nfin=1", "Ctop a vss 1f"]
    columns = ("v(xbias.t)", "v(xbias.a)", "v(vmid)", "v(vlo)", "v(vhi)")
    decks = []

    def fake_simulate(env, name, text, stop, data_name, nodes, runs):
        decks.append((name, text))
        assert sorted(nodes) == sorted(columns)
        return ramp_run(columns=columns)

    monkeypatch.setattr(loop, "TOP", CASES / "loop_top.spice")
    monkeypatch.setattr(loop, "leaf_cells", lambda env: cells)
    monkeypatch.setattr(loop, "simulate", fake_simulate)
    monkeypatch.setattr(loop, "SETTLED", {})
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice")}
    runs = loop.Runs()

    print("first deck, first edge at 10.202 ns: one bias run at its phase, the state at its end")
    start, levels = loop.settled_bias(env, tmp_path / "seeded.spice", 10.202e-9, "xtop.xbias", runs)
    assert [name for name, _ in decks] == ["bias_2202ps"]
    assert start.splitlines() == [".ic v(xtop.xbias.t)=0.600000", ".ic v(xtop.xbias.a)=1.600000"]
    assert levels == pytest.approx({"vmid": 2.6, "vlo": 3.6, "vhi": 4.6})

    print("second deck, first edge at 1.287 ns: no run, the state 3.085 ns before the end")
    start, levels = loop.settled_bias(env, tmp_path / "seeded.spice", 1.287e-9, "xtop.xbias", runs)
    assert len(decks) == 1
    assert start.splitlines() == [".ic v(xtop.xbias.t)=0.596915", ".ic v(xtop.xbias.a)=1.596915"]
    assert levels["vmid"] == pytest.approx(2.596915)

    print("another prefix reads the same run; another netlist runs the bias again")
    start, _ = loop.settled_bias(env, tmp_path / "seeded.spice", 1.287e-9, "xbias", runs)
    assert start.splitlines()[0] == ".ic v(xbias.t)=0.596915" and len(decks) == 1
    loop.settled_bias(env, tmp_path / "nominal.spice", 1.0e-9, "xbias", runs)
    assert [name for name, _ in decks] == ["bias_2202ps", "bias_1000ps"]


# Settling deck that stops with a time step too small

# Every field of the settling deck filled with a word of its own name
SETTLE_VALUES = {match.group("named") or match.group("braced"): "unused"
                 for match in string.Template.pattern.finditer(loop.SETTLE_DECK)
                 if match.group("named") or match.group("braced")}


def settle_calls(monkeypatch, failures):
    """loop.simulate replaced by a stub that fails with the given messages first, recording each deck's options."""
    calls = []

    def stub(env, name, text, stop, data_name, nodes, runs):
        calls.append(text.split(".options ", 1)[1].split("\n", 1)[0])
        if len(calls) <= len(failures):
            raise loop.spice.SimulationError(failures[len(calls) - 1], 1.0)
        return {"time": [0.0, 1e-9, 1e-9, 2e-9], "v(xtop.vc)": [0.40, 0.41, 0.42, 0.43]}

    monkeypatch.setattr(loop, "simulate", stub)
    return calls


def test_a_settling_deck_that_stops_on_its_time_step_runs_again_with_klu(monkeypatch, capsys):
    calls = settle_calls(monkeypatch, ["settle.sp: ngspice exited 1\ndoAnalyses: TRAN:  Timestep too small; "
                                       "time = 7.41514e-07, timestep = 5e-23: cause unrecorded."])
    result = loop.settle_deck_run({}, SETTLE_VALUES, 0.4, 794e-9, [], None)
    printed = capsys.readouterr().out
    print(printed, calls)
    assert list(result["time"]) == [0.0, 1e-9, 2e-9] and list(result["v(xtop.vc)"]) == [0.40, 0.42, 0.43]
    assert calls == [loop.SETTLE_OPTIONS, loop.SETTLE_OPTIONS + " klu"]
    assert "741.5 ns" in printed and "KLU" in printed and "1 time points" in printed


def test_a_settling_deck_that_fails_otherwise_fails_the_bench(monkeypatch):
    calls = settle_calls(monkeypatch, ["settle.sp: ngspice exited 1\nError: no such vector"])
    with pytest.raises(loop.spice.SimulationError, match="no such vector"):
        loop.settle_deck_run({}, SETTLE_VALUES, 0.4, 794e-9, [], None)
    assert calls == [loop.SETTLE_OPTIONS]


def test_a_settling_deck_that_stops_twice_fails_the_bench(monkeypatch):
    message = "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 5e-23"
    calls = settle_calls(monkeypatch, [message, message])
    with pytest.raises(loop.spice.SimulationError, match="Timestep too small"):
        loop.settle_deck_run({}, SETTLE_VALUES, 0.4, 794e-9, [], None)
    assert len(calls) == 2
