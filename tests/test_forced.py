# Forced-level measurements

from pathlib import Path

import numpy as np
import pytest

from measure import forced, spice
from measure.signals import MeasureError

CASES = Path(__file__).parent / "cases"
LEVEL_NODES = {"lo": "v(vlo)", "mid": "v(vmid)", "hi": "v(vhi)", "sink": "v(vmid)"}
WINDOW = (60e-9, 100e-9)


def means(vx, vc, level):
    return {"vx": vx, "vc": vc, "level": level}


def test_window_mean_of_a_ramp_is_its_midpoint():
    print("ramp from 0 to 1 V over 100 ns, window 20 to 60 ns")
    time = np.linspace(0, 100e-9, 101)
    value = time / 100e-9
    assert forced.window_mean(time, value, 20e-9, 60e-9) == pytest.approx(0.40, abs=1e-9)


def test_window_mean_removes_ripple_over_whole_periods():
    print("0.35 V with 1 mV ripple at 250 MHz, ten periods")
    time = np.linspace(0, 80e-9, 4001)
    value = 0.35 + 1e-3 * np.sin(2 * np.pi * time / 4e-9 + 0.4)
    assert forced.window_mean(time, value, 40e-9, 80e-9, settled=0.05e-3) == pytest.approx(0.35, abs=1e-6)


def test_window_mean_refuses_a_node_still_moving():
    print("vx drifting 0.5 mV over the window must be refused at 0.1 mV")
    time = np.linspace(0, 100e-9, 1001)
    value = 0.35 + 0.5e-3 * time / 100e-9
    with pytest.raises(MeasureError, match="not settled"):
        forced.window_mean(time, value, 0, 100e-9, settled=0.1e-3)
    assert forced.window_mean(time, value, 0, 100e-9, settled=0.3e-3) == pytest.approx(0.35025, abs=1e-8)


@pytest.mark.parametrize("start, stop", [(50e-9, 120e-9), (-1e-9, 20e-9), (30e-9, 30e-9), (40e-9, 20e-9)])
def test_window_mean_refuses_windows_outside_or_empty(start, stop):
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        forced.window_mean(time, np.full_like(time, 0.35), start, stop)


def test_window_mean_refuses_garbled_waveforms():
    time = np.linspace(0, 100e-9, 101)
    value = np.full_like(time, 0.35)
    value[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        forced.window_mean(time, value, 0, 100e-9)
    with pytest.raises(MeasureError, match="increase"):
        forced.window_mean(time[::-1], np.full_like(time, 0.35), 0, 100e-9)
    with pytest.raises(MeasureError, match="three time points"):
        forced.window_mean(np.array([0, 100e-9]), np.array([0.3, 0.4]), 10e-9, 90e-9)


def test_segment_means_from_a_run_file():
    print("tests/cases/forced_run.dat: vx 351.2 mV after a 10 mV start, levels 220, 350 and 480 mV")
    data = spice.read_wrdata(CASES / "forced_run.dat", ["v(vx)", "v(vc)", "v(vlo)", "v(vmid)", "v(vhi)"])
    runs = {segment: data for segment in forced.SEGMENTS}
    found = forced.segment_means(runs, {segment: WINDOW for segment in forced.SEGMENTS}, LEVEL_NODES, 0.1e-3)
    assert found["mid"]["vx"] == pytest.approx(0.3512, abs=2e-7)
    assert found["sink"]["vc"] == pytest.approx(0.4712, abs=2e-7)
    assert found["lo"]["level"] == pytest.approx(0.2200, abs=2e-7)
    assert found["hi"]["level"] == pytest.approx(0.4800, abs=2e-7)
    result = forced.figures(found)
    print(f"errors {result['errors_mv']}")
    assert result["errors_mv"]["mid"] == pytest.approx(1.2, abs=1e-3)
    assert result["errors_mv"]["lo"] == pytest.approx(131.2, abs=1e-3)
    assert result["errors_mv"]["hi"] == pytest.approx(-128.8, abs=1e-3)


def test_segment_means_refuses_the_unsettled_start():
    print("the same run measured from 0 ns holds the 10 mV start and must be refused")
    data = spice.read_wrdata(CASES / "forced_run.dat", ["v(vx)"])
    runs = {segment: data for segment in forced.SEGMENTS}
    with pytest.raises(MeasureError, match="not settled"):
        forced.segment_means(runs, {segment: (0, 40e-9) for segment in forced.SEGMENTS}, LEVEL_NODES, 0.1e-3)


def test_segment_means_refuses_missing_runs_and_vectors():
    data = spice.read_wrdata(CASES / "forced_run.dat", ["v(vx)"])
    windows = {segment: WINDOW for segment in forced.SEGMENTS}
    runs = {segment: data for segment in forced.SEGMENTS if segment != "sink"}
    with pytest.raises(MeasureError, match="sink"):
        forced.segment_means(runs, windows, LEVEL_NODES, 0.1e-3)
    short = {key: value for key, value in data.items() if key != "v(vhi)"}
    with pytest.raises(MeasureError, match="v\\(vhi\\)"):
        forced.segment_means({segment: short for segment in forced.SEGMENTS}, windows, LEVEL_NODES, 0.1e-3)


def test_garbled_run_file_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "forced_garbled.dat", ["v(vx)"])


def test_figures_known_answers_and_signs():
    print("levels 220, 350 and 480 mV; vx 1 mV below, 2 mV above, 0.5 mV below; sink 0.3 mV above")
    found = forced.figures({"lo": means(0.219, 0.219, 0.220), "mid": means(0.352, 0.352, 0.350),
                            "hi": means(0.4795, 0.4795, 0.480), "sink": means(0.3503, 0.4703, 0.350)})
    assert found["errors_mv"]["lo"] == pytest.approx(-1.0)
    assert found["errors_mv"]["hi"] == pytest.approx(-0.5)
    assert found["level_error_mv"] == pytest.approx(2.0)
    assert found["worst_level"] == "mid"
    assert found["sink_error_mv"] == pytest.approx(0.3)
    # vc 470.3 mV with cal high against 352.0 mV with cal low
    assert found["step_mv"] == pytest.approx(118.3)


def test_figures_take_the_worst_magnitude_in_either_order():
    print("a negative error larger than a positive one wins, and the other way round")
    first = forced.figures({"lo": means(0.217, 0.217, 0.220), "mid": means(0.351, 0.351, 0.350),
                            "hi": means(0.482, 0.482, 0.480), "sink": means(0.349, 0.469, 0.350)})
    second = forced.figures({"lo": means(0.222, 0.222, 0.220), "mid": means(0.351, 0.351, 0.350),
                             "hi": means(0.477, 0.477, 0.480), "sink": means(0.349, 0.469, 0.350)})
    assert (first["worst_level"], first["level_error_mv"]) == ("lo", pytest.approx(3.0))
    assert (second["worst_level"], second["level_error_mv"]) == ("hi", pytest.approx(3.0))
    assert first["sink_error_mv"] == pytest.approx(1.0)


def test_step_keeps_its_sign_when_the_runs_are_swapped():
    print("vc lower with cal high than with cal low gives a negative step")
    found = forced.figures({"lo": means(0.22, 0.22, 0.22), "mid": means(0.35, 0.47, 0.35),
                            "hi": means(0.48, 0.48, 0.48), "sink": means(0.35, 0.35, 0.35)})
    assert found["step_mv"] == pytest.approx(-120.0)


def test_figures_refuse_missing_or_garbled_segments():
    good = {"lo": means(0.22, 0.22, 0.22), "mid": means(0.35, 0.35, 0.35),
            "hi": means(0.48, 0.48, 0.48), "sink": means(0.35, 0.47, 0.35)}
    with pytest.raises(MeasureError, match="sink"):
        forced.figures({key: value for key, value in good.items() if key != "sink"})
    with pytest.raises(MeasureError, match="hi"):
        forced.figures(dict(good, hi={"vx": 0.48, "level": 0.48}))
    with pytest.raises(MeasureError, match="not finite"):
        forced.figures(dict(good, lo=means(float("nan"), 0.22, 0.22)))


def bench_module():
    import importlib.util
    path = Path(__file__).parent.parent / "benches" / "forced.py"
    spec = importlib.util.spec_from_file_location("forced_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PUMP = """.subckt pump up upb dn dnb aux_en cal trim0 trim1 trim2
+ ibias vc vx vdd vss
NREF ibias ibias vss vss nmos_lvt nfin=1 l=5120n m=1000
NMP msrc vbp vdd vdd pmos_lvt nfin=1 l=1280n m=2000
.ends"""


def test_bench_connects_ports_by_name():
    print("pump ports read across a continuation line, in order")
    bench = bench_module()
    assert bench.ports(PUMP) == ["up", "upb", "dn", "dnb", "aux_en", "cal", "trim0", "trim1", "trim2",
                                 "ibias", "vc", "vx", "vdd", "vss"]
    nets = {port: f"n_{port}" for port in bench.ports(PUMP)}
    line = bench.instance("pump", "pump", PUMP, nets)
    assert line.split()[6] == "n_cal" and line.split()[10] == "n_ibias"
    with pytest.raises(bench.BenchError, match="cal"):
        bench.instance("pump", "pump", PUMP, {key: value for key, value in nets.items() if key != "cal"})


def test_bench_copies_the_pump_input_diode():
    bench = bench_module()
    assert bench.pump_input({"pump": PUMP}) == "Nload_icp icp icp 0 0 nmos_lvt nfin=1 l=5120n m=1000"
    with pytest.raises(bench.BenchError, match="no diode"):
        bench.pump_input({"pump": PUMP.replace("NREF ibias ibias", "NREF ibias vbn")})


def test_bench_drives_the_select_codes():
    print("select 10 with cal low: sel1 high, sel0 low, force_en high, each through a kit buffer")
    text = bench_module().logic_sources(0b10, 0)
    assert "vsel1_source sel1_source 0 {vdd}" in text
    assert "vsel0_source sel0_source 0 0" in text
    assert "vforce_en_source force_en_source 0 {vdd}" in text
    assert "vcal_source cal_source 0 0" in text
    assert text.count("BUFx2_ASAP7_75t_L") == 4
