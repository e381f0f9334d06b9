# Real-number model and its runner

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sim  # noqa: E402

MODEL = ROOT / "model"


def params_file(folder, params=None):
    path = folder / "unit.params"
    path.write_text("\n".join(sim.params_lines(params or sim.nominal_params())) + "\n")
    return path


def simulate(folder, bench, sources, params=None):
    """Compile a unit bench with some model files and return its printed lines."""
    (folder / "bench.sv").write_text(bench)
    image = folder / "bench.vvp"
    files = [str(name if Path(name).is_absolute() else MODEL / name) for name in sources] + [str(folder / "bench.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(image)] + files,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = params_file(folder, params)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={path}"], capture_output=True, text=True, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split() for line in result.stdout.splitlines() if line.strip()]


# Filter: exact update against the matrix exponential

FILTER_BENCH = """
`timescale 1fs / 1fs
module bench;
  real main_current = 0.0, aux_current = 0.0, level = 0.3;
  logic force_en = 1'b0;
  real vc, vx, vctrl, start, offset, slope, amplitude1, amplitude2, rate1, rate2;
  int segment;
  filter dut (.main_current(main_current), .aux_current(aux_current), .force_en(force_en),
    .level(level), .vc(vc), .vx(vx), .vctrl(vctrl), .segment(segment), .segment_start(start),
    .vctrl_offset(offset), .vctrl_slope(slope), .vctrl_amplitude1(amplitude1),
    .vctrl_amplitude2(amplitude2), .vctrl_rate1(rate1), .vctrl_rate2(rate2));
  task step(input real main, input real aux, input bit forced, input real hold_ps);
    main_current = main; aux_current = aux; force_en = forced;
    #(hold_ps * 1000.0);
    // a change of level makes the filter publish its state, also when no current flowed
    main_current = 0.0; aux_current = 0.0; level = level == 0.3 ? 0.3 + 1e-12 : 0.3;
    #1 $display("%.15e %.15e %.15e", vc, vx, vctrl);
  endtask
  initial begin
    #10 dut.preset(0.35);
    step(40e-6, -30e-6, 0, 300.0);
    step(0.0, 0.0, 0, 2500.0);
    step(-35e-6, 28e-6, 0, 1700.0);
    step(40e-6, 0.0, 1, 4000.0);
    step(0.0, 0.0, 0, 9000.0);
    $finish(0);
  end
endmodule
"""


def exact_filter(steps, values, start):
    r1, c1, c2, r2, c3 = (values[key] for key in ("r1", "c1", "c2", "r2", "c3"))
    state = np.array([start, start, start])
    results = []
    for main, aux, forced, hold in steps:
        system = np.array([[-(1 / r1 + 1 / r2) / c2, 1 / (r1 * c2), 1 / (r2 * c2)],
                           [0.0 if forced else 1 / (r1 * c1), 0.0 if forced else -1 / (r1 * c1), 0.0],
                           [1 / (r2 * c3), 0.0, -1 / (r2 * c3)]])
        drive = np.array([main / c2, 0.0 if forced else aux / c1, 0.0])
        if forced:
            state[1] = 0.3
        # Augment the state with the constant drive, so one exponential holds both
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = system
        augmented[:3, 3] = drive
        state = (expm(augmented * hold) @ np.append(state, 1.0))[:3]
        # the following interval of 1 fs with no current is negligible here
        state = expm(system * 1e-15) @ state if not forced else state
        results.append(state.copy())
    return np.array(results)


def test_filter_update_matches_matrix_exponential(tmp_path):
    lines = simulate(tmp_path, FILTER_BENCH, ["filter.sv"])
    got = np.array([[float(word) for word in line] for line in lines])
    steps = [(40e-6, -30e-6, False, 300e-12), (0.0, 0.0, False, 2500e-12), (-35e-6, 28e-6, False, 1700e-12),
             (40e-6, 0.0, True, 4000e-12), (0.0, 0.0, False, 9000e-12)]
    expected = exact_filter(steps, sim.nominal_params()["filter"], 0.35)
    assert got.shape == expected.shape
    assert np.max(np.abs(got - expected)) < 2e-7
    # the steps moved the nodes by tens of millivolts, so the test has teeth
    assert np.max(np.abs(expected - 0.35)) > 0.02


def test_filter_forced_mode_holds_vx(tmp_path):
    lines = simulate(tmp_path, FILTER_BENCH, ["filter.sv"])
    forced = [float(word) for word in lines[3]]
    assert forced[1] == pytest.approx(0.3, abs=1e-12)
    assert forced[0] > 0.3 + 0.5 * 40e-6 * 3.0e3


NOW_BENCH = """
`timescale 1fs / 1fs
module bench;
  real main_current = 0.0, aux_current = 0.0, level = 0.3;
  logic force_en = 1'b0;
  real vc, vx, vctrl, start, offset, slope, amplitude1, amplitude2, rate1, rate2;
  int segment;
  filter dut (.main_current(main_current), .aux_current(aux_current), .force_en(force_en),
    .level(level), .vc(vc), .vx(vx), .vctrl(vctrl), .segment(segment), .segment_start(start),
    .vctrl_offset(offset), .vctrl_slope(slope), .vctrl_amplitude1(amplitude1),
    .vctrl_amplitude2(amplitude2), .vctrl_rate1(rate1), .vctrl_rate2(rate2));
  initial begin
    #10 dut.preset(0.35);
    main_current = 40e-6;
    aux_current = -30e-6;
    #(300.0 * 1000.0);
    main_current = 0.0;
    aux_current = 0.0;
    #(2000.0 * 1000.0);
    $display("%.15e %.15e %.15e", dut.node_now(0), dut.node_now(1), dut.node_now(2));
    $display("%.15e %.15e %.15e", vc, vx, vctrl);
    $finish(0);
  end
endmodule
"""


def test_filter_nodes_between_pulses(tmp_path):
    lines = simulate(tmp_path, NOW_BENCH, ["filter.sv"])
    now, published = (np.array([float(word) for word in line]) for line in lines)
    expected = exact_filter([(40e-6, -30e-6, False, 300e-12), (0.0, 0.0, False, 2000e-12)],
                            sim.nominal_params()["filter"], 0.35)
    print("node values 2 ns after a pulse:", now, "published at its end:", published)
    assert np.max(np.abs(now - expected[-1])) < 2e-7
    assert np.max(np.abs(published - expected[0])) < 2e-7
    # vc relaxes through R1 by millivolts in those 2 ns, so a stale value fails
    assert abs(expected[-1][0] - expected[0][0]) > 1e-3


# Ring: edge time known answers

RING_BENCH = """
`timescale 1fs / 1fs
module bench;
  logic [2:0] band = 3'd2;
  real scale = 1.0, target = 0.0, frequency;
  int segment = 0, reached;
  real offset = %(offset)s, slope = %(slope)s, amplitude = %(amplitude)s;
  ring dut (.band(band), .scale(scale), .segment(segment), .segment_start(0.0),
    .vctrl_offset(offset), .vctrl_slope(slope), .vctrl_amplitude1(amplitude),
    .vctrl_amplitude2(0.0), .vctrl_rate1(-2.0e8), .vctrl_rate2(-1.0e9),
    .target(target), .reached(reached), .frequency_hz(frequency));
  initial begin
    #0 segment = 1;
    target = %(target)s;
    @(reached) $display("%%.0f", $realtime);
    $finish(0);
  end
endmodule
"""


def ring_time(tmp_path, offset, slope, amplitude, target):
    bench = RING_BENCH % {"offset": repr(offset), "slope": repr(slope), "amplitude": repr(amplitude),
                          "target": repr(float(target))}
    lines = simulate(tmp_path, bench, ["ring.sv"])
    return float(lines[0][0]) * 1e-15


def band_line(params, band):
    grid = np.array(params["ring"]["vc"])
    table = np.array(params["ring"]["f"][band])
    return grid, table


def test_ring_edge_time_constant_control(tmp_path):
    params = sim.nominal_params()
    grid, table = band_line(params, 2)
    frequency = np.interp(0.37, grid, table)
    got = ring_time(tmp_path, 0.37, 0.0, 0.0, 1000)
    assert got == pytest.approx(1000 / frequency, abs=3e-15)


def test_ring_edge_time_across_table_points(tmp_path):
    # vctrl ramps from 0.32 V at 5 mV/ns through the points at 0.35 and 0.4 V
    params = sim.nominal_params()
    grid, table = band_line(params, 2)
    slope = 5e6
    target = 8000
    times = np.linspace(0.0, 4e-6, 400001)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(times) * np.interp(
        0.32 + slope * (times[:-1] + times[1:]) / 2, grid, table))])
    expected = np.interp(target, phase, times)
    got = ring_time(tmp_path, 0.32, slope, 0.0, target)
    assert 0.32 + slope * got > 0.4
    # trapezoidal reference on a 10 ps grid is good to well under a femtosecond here
    assert got == pytest.approx(expected, abs=5e-15)


def test_ring_edge_time_with_decaying_term(tmp_path):
    # vctrl = 0.36 + 0.02 exp(-2e8 t) stays on one piece: phase is closed form
    params = sim.nominal_params()
    grid, table = band_line(params, 2)
    gain = (table[4] - table[3]) / (grid[4] - grid[3])
    base = table[3] + gain * (0.36 - grid[3])

    def phase(t):
        return base * t + gain * 0.02 * (1 - np.exp(-2e8 * t)) / 2e8

    target = 500
    low, high = 0.0, 1e-6
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if phase(middle) < target else (low, middle)
    got = ring_time(tmp_path, 0.36, 0.0, 0.02, target)
    assert got == pytest.approx(low, abs=3e-15)
    # without the decaying term the edge comes measurably later
    assert target / base - got > 1e-12


# Divider: periods for a ratio sequence across 7/8 and 15/16

DIVIDER_BENCH = """
`timescale 1fs / 1fs
module bench;
  localparam real PERIOD_FS = 300000.0;
  int ratios [0:%(count)d] = '{%(ratios)s};
  logic [4:0] ratio;
  logic [3:0] r;
  logic e3, e4, fdiv;
  real target, input_hz = 1.0e15 / PERIOD_FS;
  longint rise_edge;
  int reached = 0, period, index = 0;
  bit unknown;
  ratio_map map (.ratio(ratio), .r(r), .e3(e3), .e4(e4));
  divider dut (.r(r), .e3(e3), .e4(e4), .reached(reached), .input_hz(input_hz), .fdiv(fdiv),
    .target(target), .rise_edge(rise_edge), .period(period), .unknown(unknown));

  // A ring at a fixed period answers the latest target
  int generation = 0, tick;
  always @(target) begin
    generation = generation + 1;
    tick <= #(target * PERIOD_FS - $realtime) generation;
  end
  always @(tick)
    if (tick == generation) reached = reached + 1;

  // A new ratio right after each output edge, as the control logic gives it
  always @(posedge fdiv) begin
    $display("%%0d", period);
    index = index + 1;
    if (index > %(count)d) $finish(0);
    ratio = ratios[index];
  end

  always @(r or e3 or e4)
    dut.retime($realtime / PERIOD_FS);

  initial ratio = ratios[0];
endmodule
"""


def divider_periods(tmp_path, ratios):
    bench = DIVIDER_BENCH % {"count": len(ratios) - 1, "ratios": ", ".join(str(r) for r in ratios)}
    lines = simulate(tmp_path, bench, ["divider.sv", ROOT / "rtl" / "ratio_map.sv"])
    return [int(line[0]) for line in lines]


def test_divider_periods_follow_ratios(tmp_path):
    ratios = [12, 12, 7, 8, 7, 8, 8, 7, 15, 16, 15, 16, 16, 15, 8, 7, 16, 9, 31, 4, 31, 5, 17, 12]
    periods = divider_periods(tmp_path, ratios)
    # the first output edge ends the start-up cycle; each later period is the
    # ratio applied right after the edge that starts it
    assert periods[1:] == ratios[1:len(periods)]
    assert len(periods) == len(ratios)


def test_divider_periods_are_not_just_counted(tmp_path):
    # two sequences that differ in one place give periods that differ there alone
    first = [12, 7, 8, 15, 16, 12]
    second = [12, 7, 9, 15, 16, 12]
    a, b = divider_periods(tmp_path, first), divider_periods(tmp_path, second)
    assert [x != y for x, y in zip(a, b)] == [False, False, True, False, False, False]


# Runner: parsing and failures

GOOD = """flag name=lock value=0 time=1.6e-08
state time=1e-08 band=3 trim=3 pfd_en=0 aux_en=0 cal_up=0 force_en=1 level_sel=1 aux_delay=1 phase=12.5
assert name=ring_fmax checked=10 failed=0
assert name=divider_period checked=10 failed=0
assert name=flag_glitch checked=0 failed=0
assert name=vc_window checked=0 failed=0
assert name=unknown_value checked=4 failed=0
assert name=divider_timing checked=10 failed=0
done time=2e-06
"""


def test_parse_good_output():
    output = sim.parse(GOOD)
    sim.check_assertions(output)
    assert output["state"][0]["band"] == 3
    assert output["state"][0]["phase"] == pytest.approx(12.5)
    assert output["flag"][0]["name"] == "lock"


@pytest.mark.parametrize("line", ["edge time=1e-9 phase=", "garbage here", "edge time=1e-9 phase=1.2.3",
                                  "VCD info: dumpfile opened", "state band:3"])
def test_garbled_line_fails(line):
    with pytest.raises(sim.ModelError):
        sim.parse(GOOD + line + "\n")


def test_missing_done_fails():
    with pytest.raises(sim.ModelError):
        sim.parse(GOOD.replace("done time=2e-06\n", ""))


def test_failed_assertion_fails():
    text = GOOD.replace("name=divider_period checked=10 failed=0", "name=divider_period checked=10 failed=2")
    with pytest.raises(sim.ModelAssertion):
        sim.check_assertions(sim.parse(text))


def test_assertion_never_evaluated_fails():
    text = GOOD.replace("name=divider_period checked=10", "name=divider_period checked=0")
    with pytest.raises(sim.ModelError):
        sim.check_assertions(sim.parse(text))
    sim.check_assertions(sim.parse(text.replace("done time=2e-06", "done time=5e-07")))


def test_missing_assertion_report_fails():
    text = GOOD.replace("assert name=vc_window checked=0 failed=0\n", "")
    with pytest.raises(sim.ModelError):
        sim.check_assertions(sim.parse(text))


def test_divider_timing_failure_fails():
    text = GOOD.replace("name=divider_timing checked=10 failed=0", "name=divider_timing checked=10 failed=1")
    with pytest.raises(sim.ModelAssertion):
        sim.check_assertions(sim.parse(text))


def fast_ring_params(frequency):
    params = sim.nominal_params()
    params["divider_fmax"] = 20e9
    params["ring"]["f"] = [[frequency * (1 + 0.01 * band + 0.001 * point) for point in range(len(row))]
                           for band, row in enumerate(params["ring"]["f"])]
    return params


def test_divider_timing_in_the_model(tmp_path):
    # Counting at ratio 8, a ring at 8.8 GHz gives 0.91 ns periods, under the
    # divider domain's 1 ns, and one at 7.0 GHz gives 1.14 ns
    with pytest.raises(sim.ModelAssertion, match="divider_timing"):
        sim.run(fast_ring_params(8.8e9), {"name": "calibrate", "ratio": 12.8}, tmp_path / "fast")
    result = sim.run(fast_ring_params(7.0e9), {"name": "calibrate", "ratio": 12.8}, tmp_path / "slow")
    assert result["cal_failed"]


def test_divider_timing_matches_the_flow_constraint():
    sdc = (ROOT / "flow" / "constraints.sdc").read_text()
    period_ps = float(re.search(r"create_clock\s+-name\s+div_clk\s+-period\s+([0-9.]+)", sdc).group(1))
    model = (ROOT / "model" / "pll_model.sv").read_text()
    timed_s = float(re.search(r"DIVIDER_TIMED_S\s*=\s*([0-9.eE+-]+);", model).group(1))
    assert timed_s == pytest.approx(period_ps * 1e-12, rel=1e-9)


def test_params_refuse_missing_or_bad_entries():
    params = sim.nominal_params()
    del params["filter"]["c3"]
    with pytest.raises(sim.ModelError):
        sim.params_lines(params)
    params = sim.nominal_params()
    params["ring"]["f"][3][2] = -1.0
    with pytest.raises(sim.ModelError):
        sim.params_lines(params)
    params = sim.nominal_params()
    params["trim_scale"] = params["trim_scale"][:7]
    with pytest.raises(sim.ModelError):
        sim.params_lines(params)
    params = sim.nominal_params()
    params["pump"]["main_dn"] = [-value for value in params["pump"]["main_dn"]]
    with pytest.raises(sim.ModelError):
        sim.params_lines(params)


def test_model_refuses_unknown_parameter(tmp_path):
    params = sim.nominal_params()
    lines = sim.params_lines(params) + ["temperature 0 0 25"]
    image = sim.compile_model(tmp_path)
    (tmp_path / "p").write_text("\n".join(lines) + "\n")
    (tmp_path / "s").write_text("reset 4\nrun 1e-7\n")
    result = subprocess.run(["vvp", "-n", str(image), "+params=p", "+scenario=s"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_ratio_word():
    assert sim.ratio_word(12.8) == (12 << 16) | 52429
    assert sim.ratio_word(16.0) == 16 << 16
    assert sim.ratio_word(8.99999999) == 9 << 16


def test_window_errors_and_settling():
    time = np.arange(400) * 4e-9
    target = 3.2e9
    # 200 ppm fast for the first 100 edges, then on target
    frequency = np.where(np.arange(400) < 100, target * (1 + 200e-6), target)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * 4e-9)])
    centre, error = sim.window_errors({"time": time, "phase": phase}, target, cycles=16)
    assert error[0] == pytest.approx(200.0, abs=1e-3)
    assert error[-1] == pytest.approx(0.0, abs=1e-3)
    slow = sim.window_errors({"time": time, "phase": phase * (1 - 300e-6)}, target, cycles=16)[1]
    assert slow[-1] == pytest.approx(-300.0, abs=0.1)
    settle = sim.settling(centre, error, 0.0, 100.0)
    assert 100 * 4e-9 - 16 * 4e-9 < settle < 100 * 4e-9 + 16 * 4e-9
    assert sim.settling(centre, slow, 0.0, 100.0) is None


def test_calibration_in_the_model(tmp_path):
    # The plan's loop: I_CPM R1 K_VCO/f = 0.12 against the logic's target of
    # 0.14 is a need of trim 4.4, so trim 4, and 3.2 GHz sits in band 4
    result = sim.run(sim.nominal_params(), {"name": "calibrate", "ratio": 12.8}, tmp_path)
    assert result["cal_done"] and not result["cal_failed"]
    assert (result["band"], result["trim"]) == (4, 4)
    gain = [count["value"] for count in result["counts"] if count["cal_up"] == 1][0]
    base = [count["value"] for count in result["counts"] if count["cal_up"] == 0][-1]
    assert gain / base - 1 == pytest.approx(0.12, abs=0.004)
