# Block fits and the model bench's own measurements

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import fit  # noqa: E402

# The bench file shares its name with the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
FULL = [0.0, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, VDD]
SHORT = [0.2, 0.5]


def shaped(band, volts, tilt=0.0):
    """A ring band 1.155x above the last, with K_VCO/f of 1.0 + tilt per volt and a limited top."""
    volts = np.asarray(volts, dtype=float)
    base = 1.5e9 * 1.155 ** band
    return base * np.exp((1.0 + tilt) * np.minimum(volts, 0.55) + 0.3 * np.maximum(volts - 0.55, 0) - 0.2)


def measured_ring(tilts=None):
    tilts = tilts or {}
    return {band: {"vc": FULL if band == 7 else SHORT,
                   "f": list(shaped(band, FULL if band == 7 else SHORT, tilts.get(band, 0.0)))}
            for band in range(8)}


# Ring table

def test_ring_table_follows_a_known_shape():
    print("eight bands 1.155x apart, 1.0 per volt to 0.55 V and 0.3 per volt above")
    table, worst = fit.ring_table(measured_ring(), VDD)
    assert table["vc"][0] == 0.0 and table["vc"][-1] == pytest.approx(VDD)
    assert worst < 1e-9
    for band in range(8):
        for volt in (0.1, 0.2, 0.33, 0.47, VDD):
            assert fit.ring_frequency(table, band, volt) == pytest.approx(float(shaped(band, [volt])[0]), rel=2e-3)
        assert fit.kvco_per_volt(table, band, 0.35) == pytest.approx(1.0, rel=0.02)
        assert fit.kvco_per_volt(table, band, 0.65) == pytest.approx(0.3, rel=0.05)


def test_ring_table_keeps_each_bands_own_points():
    print("band 3 tilted to 1.2 per volt: its points hold, and the departure is reported")
    table, worst = fit.ring_table(measured_ring({3: 0.2}), VDD)
    for volt in SHORT:
        assert fit.ring_frequency(table, 3, volt) == pytest.approx(float(shaped(3, [volt], 0.2)[0]), rel=1e-6)
    assert worst == pytest.approx(math.expm1(0.2 * 0.15), rel=0.05)
    assert fit.kvco_per_volt(table, 3, 0.35) == pytest.approx(1.2, rel=0.02)
    assert fit.kvco_per_volt(table, 4, 0.35) == pytest.approx(1.0, rel=0.02)


def test_ring_table_with_three_points_a_band():
    measured = measured_ring()
    measured[2] = {"vc": [0.2, 0.35, 0.5], "f": list(shaped(2, [0.2, 0.35, 0.5]))}
    table, worst = fit.ring_table(measured, VDD)
    assert worst < 1e-9
    assert fit.ring_frequency(table, 2, 0.3) == pytest.approx(float(shaped(2, [0.3])[0]), rel=1e-4)


def test_band_control_finds_the_voltage_of_a_target():
    table, _ = fit.ring_table(measured_ring(), VDD)
    target = float(shaped(4, [0.3])[0])
    assert fit.band_control(table, 4, target) == pytest.approx(0.3, abs=1e-3)
    assert fit.band_control(table, 4, 100e9) is None


@pytest.mark.parametrize("damage", ["missing band", "nan", "short staircase", "falling voltages", "lengths"])
def test_ring_table_refuses_bad_measurements(damage):
    measured = measured_ring()
    if damage == "missing band":
        del measured[5]
    elif damage == "nan":
        measured[2]["f"][1] = float("nan")
    elif damage == "short staircase":
        measured[7] = {"vc": FULL[:-1], "f": measured[7]["f"][:-1]}
    elif damage == "falling voltages":
        measured[4]["vc"] = [0.5, 0.2]
    else:
        measured[0]["f"] = measured[0]["f"][:-1]
    with pytest.raises(fit.FitError):
        fit.ring_table(measured, VDD)


# Pumps

def pump_result(nets):
    """A measurement like benches/pump.py's, with the given net up current per seed."""
    result = {}
    for seed, net in nets.items():
        result[seed] = {}
        for level in (0.2, 0.35, 0.5):
            main, aux = 40e-6, 40e-6 - net
            result[seed][level] = {"main_up": main, "main_dn": -main, "aux_up": -aux, "aux_dn": aux,
                                   "net_up": main - aux, "net_dn": -(main - aux)}
    return result


@pytest.mark.parametrize("order", [(None, 1, 2, 3), (3, 2, 1, None)])
def test_extreme_seeds_in_both_orders(order):
    nets = {None: 10e-6, 1: 12e-6, 2: 7e-6, 3: 10.5e-6}
    measured = pump_result({seed: nets[seed] for seed in order})
    highest, lowest, values = fit.extreme_seeds(measured, [1, 2, 3], (0.2, 0.35, 0.5))
    assert (highest, lowest) == (1, 2)
    assert values[2] == pytest.approx(7e-6)


def test_pump_table_gives_magnitudes():
    table = fit.pump_table(pump_result({None: 10e-6}), None, (0.2, 0.35, 0.5))
    assert table["main_dn"] == pytest.approx([40e-6] * 3)
    assert table["aux_up"] == pytest.approx([30e-6] * 3)


def test_pump_fit_refuses_a_missing_or_garbled_measurement():
    measured = pump_result({None: 10e-6, 1: 11e-6})
    del measured[1][0.35]["aux_dn"]
    with pytest.raises(fit.FitError):
        fit.pump_table(measured, 1, (0.2, 0.35, 0.5))
    measured = pump_result({None: 10e-6, 1: 11e-6})
    measured[None][0.5]["main_up"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.extreme_seeds(measured, [None, 1], (0.2, 0.35, 0.5))
    with pytest.raises(fit.FitError):
        fit.pump_table(pump_result({None: 10e-6}), 4, (0.2, 0.35, 0.5))


def test_trim_scale_is_relative_to_code_3():
    currents = [40e-6 * 1.116 ** (code - 3) for code in range(8)]
    assert fit.trim_scale(currents) == pytest.approx([1.116 ** (code - 3) for code in range(8)])
    with pytest.raises(fit.FitError):
        fit.trim_scale(currents[:7])
    with pytest.raises(fit.FitError):
        fit.trim_scale(currents[:4] + [currents[3]] + currents[5:])


# Filter and levels

def test_filter_values_follow_the_corner_scales():
    values = fit.filter_values((CASES / "lpf_leaf.spice").read_text(), 1.2, 0.8)
    assert values == pytest.approx({"r1": 3.6e3, "c1": 12.8e-12, "c2": 1.44e-12, "r2": 4.8e3, "c3": 0.64e-12})


@pytest.mark.parametrize("change", [("R1 vc vx", "R1 vc vctrl"), ("16p * cscale", "16p * rscale"),
                                    ("C2 vc vss", "* C2 vc vss"), (".subckt lpf", ".subckt filter")])
def test_filter_reading_refuses_a_changed_leaf(change):
    text = (CASES / "lpf_leaf.spice").read_text().replace(*change)
    with pytest.raises(fit.FitError):
        fit.filter_values(text, 1.0, 1.0)


def test_levels_must_be_in_order():
    assert fit.levels(0.222, 0.35, 0.483, 0.7)["mid"] == 0.35
    with pytest.raises(fit.FitError):
        fit.levels(0.35, 0.222, 0.483, 0.7)
    with pytest.raises(fit.FitError):
        fit.levels(0.222, 0.35, 0.75, 0.7)


# Divider

def test_ratio_controls_follow_the_ratio_map():
    assert model_bench.ratio_controls(5) == {"r0": 1, "r1": 0, "r2": 0, "r3": 0, "e3": 0, "e4": 0}
    assert model_bench.ratio_controls(20) == {"r0": 0, "r1": 0, "r2": 1, "r3": 0, "e3": 1, "e4": 1}
    assert model_bench.ratio_controls(13) == {"r0": 1, "r1": 0, "r2": 1, "r3": 0, "e3": 1, "e4": 0}
    with pytest.raises(model_bench.BenchError):
        model_bench.ratio_controls(32)


def divider_wave(ratio, periods, frequency=10e9, extra=None):
    """Input clock and a divider output that rises every ratio input cycles, one cycle later after extra."""
    time = np.arange(0, (periods + 1.5) * ratio / frequency, 1 / (40 * frequency))
    clock = 0.35 - 0.35 * np.cos(2 * np.pi * frequency * time)
    cycle = np.floor(time * frequency).astype(int)
    if extra is not None:
        cycle = np.where(cycle > extra, cycle - 1, cycle)
    output = np.where((cycle % ratio) < 2, 0.7, 0.0)
    return {"time": time, "v(fin)": clock, "v(fdiv)": output}


def test_divider_counts_known_answer():
    good, counts = model_bench.divider_counts(divider_wave(5, 6), 0.7, 5)
    assert good, counts
    assert not model_bench.divider_counts(divider_wave(5, 6), 0.7, 4)[0]
    assert not model_bench.divider_counts(divider_wave(5, 6, extra=17), 0.7, 5)[0]


def test_divider_counts_refuse_a_dead_output():
    wave = divider_wave(20, 3)
    wave["v(fdiv)"] = np.zeros_like(wave["time"])
    good, message = model_bench.divider_counts(wave, 0.7, 20)
    assert not good and "output edges" in message


# Bench choices

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_loop_picks_in_both_orders(reverse):
    cases = [("a", 4.0e6, 61.0), ("b", 3.2e6, 58.0), ("c", 5.1e6, 55.0), ("d", 4.4e6, 63.0)]
    picks = model_bench.worst_loop(cases[::-1] if reverse else cases)
    assert picks["bw_min"][0] == "b"
    assert picks["bw_max"][0] == "c"
    assert picks["pm_min"][0] == "c"


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_step_and_highest_spur_in_both_orders(reverse):
    settles = {"no mismatch": [("a", 0.8e-6), ("b", 1.1e-6)], "seed 4": [("c", 1.4e-6), ("d", 0.6e-6)]}
    spurs = [("no mismatch", "x", -58.0), ("seed 4", "y", -47.5), ("seed 9", "z", -52.0)]
    if reverse:
        settles = {label: steps[::-1] for label, steps in reversed(settles.items())}
        spurs = spurs[::-1]
    assert model_bench.slowest(settles) == pytest.approx(1.4e-6)
    assert model_bench.slowest(settles, ["no mismatch"]) == pytest.approx(1.1e-6)
    assert model_bench.highest_spur(spurs) == -47.5
    assert model_bench.highest_spur(spurs, ["no mismatch"]) == -58.0
    with pytest.raises(model_bench.BenchError):
        model_bench.slowest({"no mismatch": [("a", None)]})
    with pytest.raises(model_bench.BenchError):
        model_bench.highest_spur(spurs, ["seed 1"])


def test_worst_loop_refuses_empty_or_broken_cases():
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_loop([])
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_loop([("a", float("nan"), 60.0)])


LEVELS = {"lo": 0.222, "mid": 0.35, "hi": 0.483}


def test_search_band_takes_the_band_nearest_v_mid():
    table, _ = fit.ring_table(measured_ring(), VDD)
    for band in (0, 3, 7):
        assert model_bench.search_band(table, float(shaped(band, [0.35])[0]), LEVELS) == band
    print("between the V_mid frequencies of bands 3 and 4, nearer band 4's")
    target = float(shaped(3, [0.35])[0]) * 1.10
    assert model_bench.search_band(table, target, LEVELS) == 4
    assert model_bench.search_band(table, float(shaped(0, [0.2])[0]), LEVELS) is None
    assert model_bench.search_band(table, float(shaped(7, [0.5])[0]), LEVELS) is None


def test_targets_give_one_ratio_for_each_band_the_search_picks():
    table, _ = fit.ring_table(measured_ring(), VDD)
    targets = model_bench.band_targets(table, 250e6, LEVELS)
    print("targets", targets)
    assert {8.0, 12.8, 16.0} <= set(targets)
    assert all(8.0 <= ratio <= 16.0 for ratio in targets)
    bands = [band for band in targets.values() if band is not None]
    assert len(bands) == len(set(bands)) >= 4
    for ratio, band in targets.items():
        assert band == model_bench.search_band(table, ratio * 250e6, LEVELS)


def test_targets_keep_an_end_that_no_band_holds():
    print("every band 35% faster: 2.0 GHz lies below band 0 at V_lo")
    measured = measured_ring()
    for band in measured.values():
        band["f"] = [value * 1.35 for value in band["f"]]
    table, _ = fit.ring_table(measured, VDD)
    targets = model_bench.band_targets(table, 250e6, LEVELS)
    assert targets[8.0] is None
    assert 0 in targets.values()


def test_edge_bands_put_the_target_near_each_end():
    table, _ = fit.ring_table(measured_ring(), VDD)
    low, high = model_bench.edge_bands(table, 2.0e9)
    assert low > high
    assert fit.band_control(table, low, 2.0e9) < fit.band_control(table, high, 2.0e9)
    for band in (low, high):
        assert 0.2 <= fit.band_control(table, band, 2.0e9) <= 0.5
    with pytest.raises(model_bench.BenchError):
        model_bench.edge_bands(table, 40e9)


def test_loop_values_scale_with_trim_and_direction():
    table, _ = fit.ring_table(measured_ring(), VDD)
    params = {"ring": table, "trim_scale": [1.116 ** (code - 3) for code in range(8)],
              "filter": {"r1": 3e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4e3, "c3": 0.8e-12},
              "pump": {"vc": [0.2, 0.35, 0.5], "main_up": [40e-6, 41e-6, 42e-6], "main_dn": [38e-6] * 3,
                       "aux_up": [30e-6] * 3, "aux_dn": [29e-6] * 3}}
    up = model_bench.loop_values(params, 4, 3, 0.275, "up")
    down = model_bench.loop_values(params, 4, 5, 0.2, "dn")
    assert up["icp"] == pytest.approx(40.5e-6)
    assert up["i_aux"] == pytest.approx(30e-6)
    assert down["icp"] == pytest.approx(38e-6 * 1.116 ** 2)
    assert down["alpha"] == pytest.approx(29 / 38)
    assert up["kvco_per_volt"] == pytest.approx(1.0, rel=0.02)


def test_shape_of_one_band_fits_the_ring_bench_curves():
    print("ring bench at tt: band 7 whole, the others from 0.2 and 0.5 V only")
    rows = [line.split() for line in (CASES / "model_ring_tt.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    volts = [float(value) for value in rows[0][1:]]
    curves = {int(row[0][4:]): [float(value) * 1e9 for value in row[1:]] for row in rows[1:]}
    measured = {band: {"vc": volts, "f": curves[band]} if band == 7 else
                {"vc": [0.2, 0.5], "f": [curves[band][1], curves[band][5]]} for band in range(8)}
    table, departure = fit.ring_table(measured, 0.7)
    print(f"largest departure from band 7's shape {departure * 100:.2f}%")
    for band in range(7):
        for volt, frequency in zip(volts, curves[band]):
            error = fit.ring_frequency(table, band, volt) / frequency - 1
            assert abs(error) < (1e-3 if 0.2 <= volt <= 0.5 else 1e-2), (band, volt, error)


def staircases():
    rows = [line.split() for line in (CASES / "model_ring_band7.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    levels = rows[0][2:]
    for row in rows[1:]:
        vdd = float(row[1])
        volts = [vdd if level == "vdd" else float(level) for level in levels]
        yield row[0], vdd, volts, [float(value) * 1e9 for value in row[2:]]


def band7_table(vdd, volts, frequencies, keep):
    chosen = [index for index, volt in enumerate(volts) if any(abs(volt - level) < 1e-9 for level in keep)]
    measured = {band: {"vc": [volts[index] for index in chosen], "f": [frequencies[index] for index in chosen]}
                for band in range(8)}
    return fit.ring_table(measured, vdd)[0]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_staircase_keeps_the_levels_around_the_bend(corner):
    print("without 0.15 and 0.25 V, K_VCO/f at 0.2 V falls by more than 15% at every corner")
    name, vdd, volts, frequencies = next(case for case in staircases() if case[0] == corner)
    levels = [vdd if level == "vdd" else level for level in model_bench.FULL_LEVELS]
    assert levels == pytest.approx(volts)
    whole = band7_table(vdd, volts, frequencies, levels)
    sparse = band7_table(vdd, volts, frequencies, [0.0, 0.2, 0.3, 0.4, 0.5, 0.6, vdd])
    assert fit.kvco_per_volt(sparse, 7, 0.2) < 0.85 * fit.kvco_per_volt(whole, 7, 0.2)
    assert fit.kvco_per_volt(sparse, 7, 0.45) == pytest.approx(fit.kvco_per_volt(whole, 7, 0.45), rel=1e-2)


START = model_bench.DIVIDER_START


@pytest.mark.parametrize("limits, expected, trials", [
    ({5: 1.9, 20: 2.5}, START, 2),
    ({5: 1.5, 20: 2.5}, START ** 0.5, 3),
    ({5: 2.5, 20: 1.2}, START ** 0.25, 4),
    ({5: 1.2, 20: 2.5}, START ** 0.25, 4),
])
def test_divider_search_starts_above_the_ring_top(monkeypatch, limits, expected, trials):
    print(f"a divider that counts up to {limits} times the ring top")
    calls = []

    def trial(env, ratio, frequency, vdd, runs, name):
        calls.append((ratio, frequency))
        return frequency <= limits[ratio] * 1e9

    monkeypatch.setattr(model_bench, "divider_trial", trial)
    fmax, found = model_bench.divider_search({}, 1e9, 0.7, None)
    assert fmax == pytest.approx(expected * 1e9, rel=1e-6)
    assert len(calls) == trials
    assert calls[0] == (5, pytest.approx(START * 1e9))
    assert all(passed <= limits[ratio] * 1e9 for ratio, (passed, _) in found.items())


def test_divider_search_fails_when_nothing_counts(monkeypatch):
    monkeypatch.setattr(model_bench, "divider_trial", lambda *arguments: False)
    with pytest.raises(model_bench.BenchError):
        model_bench.divider_search({}, 1e9, 0.7, None)


# Bias orbit

def test_newton_move_solves_a_known_linear_residual():
    print("residual over a period of -0.5 (x - 0.40) on g and -0.25 (x - 0.30) on a")
    jacobian = np.diag([-0.5, -0.25])
    state = np.array([0.403, 0.2995])
    residual = jacobian @ (state - np.array([0.40, 0.30]))
    move = model_bench.newton_move(residual, jacobian)
    assert state + move == pytest.approx([0.40, 0.30], abs=1e-12)
    swapped = model_bench.newton_move(residual[::-1], jacobian[::-1, ::-1])
    assert swapped == pytest.approx(move[::-1], abs=1e-12)


def test_newton_move_is_limited_and_refuses_garbage():
    move = model_bench.newton_move([0.1, 0.01], np.diag([-1.0, -1.0]))
    assert move == pytest.approx([10e-3, 1e-3])
    with pytest.raises(model_bench.BenchError):
        model_bench.newton_move([float("nan"), 0.0], np.diag([-1.0, -1.0]))
    with pytest.raises(model_bench.BenchError):
        model_bench.newton_move([1e-3, 0.0], np.zeros((2, 2)))


def test_instance_connects_by_port_name():
    text = ".subckt bias ref en icp ilim iring vmid vlo vhi vdd vss\n.ends\n"
    line = model_bench.instance(text, "bias", "xbias_a", model_bench.bias_nets("_a"))
    assert line == "xbias_a ref_a vdd icp_a ilim_a iring_a vmid_a vlo_a vhi_a vdd 0 bias"
    reordered = text.replace("ref en icp", "en ref icp")
    assert model_bench.instance(reordered, "bias", "x", model_bench.bias_nets()).split()[1:3] == ["vdd", "ref"]
    with pytest.raises(model_bench.BenchError):
        model_bench.instance(text.replace("vhi vdd", "vhi vtop vdd"), "bias", "x", model_bench.bias_nets())
    with pytest.raises(model_bench.BenchError):
        model_bench.instance(text, "pump", "x", {})


# Calibration failures and settling runs

def calibration(band, trim, failed=False):
    return {"band": band, "trim": trim, "aux_delay": 1, "cal_failed": failed}


def loop_params(tilts=None):
    table, _ = fit.ring_table(measured_ring(tilts), VDD)
    return {"ring": table, "f_ref": 250e6, "trim_scale": [1.116 ** (code - 3) for code in range(8)],
            "filter": {"r1": 3e3, "c1": 16e-12, "c2": 1.8e-12, "r2": 4e3, "c3": 0.8e-12},
            "pump": {"vc": [0.2, 0.35, 0.5], "main_up": [40e-6] * 3, "main_dn": [40e-6] * 3,
                     "aux_up": [30e-6] * 3, "aux_dn": [30e-6] * 3}}


def test_failed_targets_are_counted_and_left_out_of_the_loop_gain():
    sets = {"no mismatch": loop_params(), "seed 4": loop_params()}
    calibrated = {"no mismatch": {8.0: calibration(3, 3, failed=True), 12.8: calibration(5, 3)},
                  "seed 4": {8.0: calibration(3, 3, failed=True), 12.8: calibration(5, 2),
                             16.0: calibration(6, 2, failed=True)}}
    failures = model_bench.calibration_failures(calibrated)
    print("\n".join(failures))
    assert len(failures) == 3
    cases = model_bench.loop_cases(sets, calibrated)
    assert len(cases["no mismatch"]) == len(cases["seed 4"]) == 4
    assert all("band 5" in label for label, _, _ in cases["no mismatch"] + cases["seed 4"])
    print("band 3 with twice the K_VCO/f sets the widest bandwidth only where it calibrated")
    steep = {label: loop_params({3: 1.0}) for label in sets}
    widest = model_bench.worst_loop(case for label in sets for case in model_bench.loop_cases(steep, calibrated)[label])
    assert "band 5" in widest["bw_max"][0]
    calibrated["seed 4"][8.0]["cal_failed"] = False
    widest = model_bench.worst_loop(case for label in sets for case in model_bench.loop_cases(steep, calibrated)[label])
    assert widest["bw_max"][0].startswith("seed 4, band 3")


class FakeModel:
    def __init__(self, answers):
        self.answers = list(answers)
        self.lengths = []

    def run(self, group, params, scenario):
        assert group == "dvfs_step" and scenario["name"] == "dvfs_step"
        self.lengths.append(scenario["run_s"])
        return {"settle_s": self.answers.pop(0), "cpu_s": 1.0}


SHORT_RUN, LONG_RUN = model_bench.SETTLE_RUNS


@pytest.mark.parametrize("answers, settle, lengths", [
    ([0.8e-6], 0.8e-6, [SHORT_RUN]),
    ([1.5e-6, 1.55e-6], 1.55e-6, [SHORT_RUN, LONG_RUN]),
    ([None, 2.6e-6], 2.6e-6, [SHORT_RUN, LONG_RUN]),
    ([None, None], None, [SHORT_RUN, LONG_RUN]),
    ([1.4e-6, 3.8e-6], None, [SHORT_RUN, LONG_RUN]),
])
def test_settle_run_takes_the_long_run_only_when_the_short_one_leaves_it_open(answers, settle, lengths):
    model = FakeModel(answers)
    result, length = model_bench.settle_run(model, {}, {"ratio": 8.0}, {"ratio": 16.0})
    assert model.lengths == lengths
    assert length == lengths[-1]
    assert result == (pytest.approx(settle) if settle is not None else None)


# CPU accounting

def test_parts_count_the_cpu_of_children(capsys):
    runs = model_bench.Runs()
    with runs.part("busy child"):
        import subprocess
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                        "while time.process_time() < end: pass"], check=True)
    name, cpu = runs.parts[0]
    assert name == "busy child" and 0.25 < cpu < 3.0
    assert "busy child:" in capsys.readouterr().out


# Ring holds

def test_holds_use_the_shape_band_only_to_shorten():
    levels = model_bench.SHORT_LEVELS
    universal = model_bench.level_holds(2, levels, VDD)
    fast = {"vc": [0.0, 0.2, 0.5, VDD], "f": [4.4e9, 4.6e9, 6.6e9, 7.4e9]}
    slow = {"vc": fast["vc"], "f": [value / 2 for value in fast["f"]]}
    shortened = model_bench.level_holds(2, levels, VDD, fast)
    assert all(short < whole for short, whole in zip(shortened, universal))
    assert model_bench.level_holds(2, levels, VDD, slow) == pytest.approx(universal)
    print("a band at 0.87 of band 7 scaled by 1.14 a band still gives three edges in each window")
    for volt, hold in zip(levels, shortened):
        actual = 0.87 * float(np.interp(volt, fast["vc"], fast["f"])) * 1.14 ** (2 - 7)
        assert (hold - model_bench.ring_bench.SETTLE) * actual > 3.0


@pytest.mark.parametrize("failures, message, tried", [
    (0, "", ["d"]),
    (1, "doAnalyses: TRAN:  Timestep too small; trouble with node clock_in", ["d", "d_retry"]),
    (1, "ngspice reported: singular matrix", ["d"]),
    (2, "Timestep too small", ["d", "d_retry"]),
])
def test_divider_trial_runs_once_more_only_after_a_time_step_too_small(monkeypatch, failures, message, tried):
    names = []

    def simulate(env, name, text, stop, nodes, runs, note=""):
        names.append(name)
        assert ("trtol=20" in text) == (len(names) == 1)
        if len(names) <= failures:
            raise model_bench.spice.SimulationError(message)
        return divider_wave(5, 3)

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "divider_deck", lambda env, ratio, frequency, options:
                        (f"* deck\n.options {options}\n", 1e-9))
    if failures and (failures == 2 or "too small" not in message.lower()):
        with pytest.raises(model_bench.spice.SimulationError):
            model_bench.divider_trial({}, 5, 10e9, 0.7, None, "d")
    else:
        assert model_bench.divider_trial({}, 5, 10e9, 0.7, None, "d")
    assert names == tried


# Loop mode

def calibration_only(result):
    """A stand-in for sim.run that answers the calibration scenario alone."""
    def run(params, scenario, folder):
        if scenario["name"] != "calibrate" or scenario["ratio"] != pytest.approx(12.8):
            raise AssertionError(f"loop mode ran the model scenario {scenario}")
        return dict(result, cpu_s=1.0)
    return run


def test_loop_mode_hands_the_highest_seed_to_the_loop_bench(monkeypatch, capsys, tmp_path):
    nets = {seed: 10e-6 + 0.05e-6 * ((seed * 7) % 11) for seed in model_bench.SEEDS}
    nets[None] = 10e-6
    highest = max(model_bench.SEEDS, key=nets.get)
    pump = pump_result(nets)
    for entry in pump[highest].values():
        entry["aux_up"] = -31e-6
    measured = measured_ring()
    top = measured[7]["f"][-1]
    ladder = {"lo": 0.222, "mid": 0.35, "hi": 0.483}
    trim = [40e-6 * 1.116 ** (code - 3) for code in range(8)]
    text = (CASES / "lpf_leaf.spice").read_text()
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1.0", "SIGNOFF_CSCALE": "1.0",
           "SIGNOFF_DIR": str(tmp_path)}
    handed = {}

    def refuse(*arguments, **keywords):
        raise AssertionError("loop mode ran a model scenario or a divider trial")

    fake_loop = type(sys)("loop")
    fake_loop.run = lambda env, params, runs: handed.update(params=params, runs=runs)
    monkeypatch.setitem(sys.modules, "loop", fake_loop)
    monkeypatch.setattr(model_bench, "measure_blocks", lambda env, runs, divider=True:
                        (measured, ladder, trim, None, top, text) if not divider else refuse())
    monkeypatch.setattr(model_bench, "measure_pump", lambda env, runs: pump)
    monkeypatch.setattr(model_bench.sim, "run", calibration_only({"cal_failed": False, "band": 5, "trim": 4}))
    monkeypatch.setattr(model_bench, "divider_trial", refuse)
    runs = model_bench.Runs()
    model_bench.loop_mode(env, runs)
    params = handed["params"]
    assert handed["runs"] is runs
    assert params["seed"] == highest
    assert params["codes"] == {"band": 5, "trim": 4}
    assert params["pump"]["aux_up"] == pytest.approx([31e-6] * 3)
    assert params["divider_fmax"] == pytest.approx(top)
    assert params["levels"] == pytest.approx(ladder)
    assert "one calibration (N = 12.8" in capsys.readouterr().out


def loop_mode_inputs(monkeypatch, run, folder, calibration=None):
    """Stand-ins for the measurements and the loop bench, with run in place of loop.run."""
    nets = {seed: 10e-6 + 0.05e-6 * seed for seed in model_bench.SEEDS}
    nets[None] = 10e-6
    measured = measured_ring()
    ladder = {"lo": 0.222, "mid": 0.35, "hi": 0.483}
    trim = [40e-6 * 1.116 ** (code - 3) for code in range(8)]
    text = (CASES / "lpf_leaf.spice").read_text()
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1.0", "SIGNOFF_CSCALE": "1.0",
           "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": str(folder)}
    fake_loop = type(sys)("loop")
    fake_loop.BenchError = type("BenchError", (RuntimeError,), {})
    fake_loop.run = run
    monkeypatch.setitem(sys.modules, "loop", fake_loop)
    monkeypatch.setattr(model_bench, "environment", lambda: env)
    monkeypatch.setattr(model_bench, "measure_blocks", lambda env, runs, divider=True:
                        (measured, ladder, trim, None, measured[7]["f"][-1], text))
    monkeypatch.setattr(model_bench, "measure_pump", lambda env, runs: pump_result(nets))
    monkeypatch.setattr(model_bench.sim, "run",
                        calibration_only(calibration or {"cal_failed": False, "band": 5, "trim": 4}))
    return fake_loop


@pytest.mark.parametrize("error", ["loop", "simulation"])
def test_a_failed_loop_bench_ends_loop_mode_with_a_plain_message(monkeypatch, tmp_path, error):
    def run(env, params, runs):
        if error == "loop":
            raise fake_loop.BenchError("the settling run started 200 ppm from lock")
        raise model_bench.spice.SimulationError("twin_b.sp: ngspice exited 1")

    fake_loop = loop_mode_inputs(monkeypatch, run, tmp_path)
    message = model_bench.command(["--loop"])
    print(message)
    assert isinstance(message, str) and message.startswith("model bench failed: ")
    assert ("200 ppm" if error == "loop" else "ngspice exited 1") in message


def test_loop_mode_that_runs_through_ends_the_command_with_zero(monkeypatch, tmp_path):
    handed = []
    loop_mode_inputs(monkeypatch, lambda env, params, runs: handed.append((params["seed"], params["codes"])),
                     tmp_path)
    assert model_bench.command(["--loop"]) == 0
    assert handed == [(32, {"band": 5, "trim": 4})]


def test_a_failed_calibration_ends_loop_mode_before_the_loop_bench(monkeypatch, tmp_path):
    handed = []
    loop_mode_inputs(monkeypatch, lambda env, params, runs: handed.append(params["seed"]), tmp_path,
                     {"cal_failed": True, "band": None, "trim": None})
    message = model_bench.command(["--loop"])
    assert isinstance(message, str) and "calibration in the model failed at N = 12.8" in message
    assert handed == []


# Settling runs against calibration

@pytest.mark.parametrize("failed, expected", [((), []), ((8.0,), [8.0]), ((16.0,), [16.0]),
                                              ((16.0, 8.0), [8.0, 16.0])])
def test_failed_ends_name_each_end_that_did_not_calibrate(failed, expected):
    results = {ratio: calibration(3, 3, failed=ratio in failed) for ratio in (8.0, 12.8, 16.0)}
    assert model_bench.failed_ends(results) == expected
    del results[16.0]
    assert model_bench.failed_ends(results) == sorted(set(expected) | {16.0})


def test_settling_runs_only_between_calibrated_ends(capsys):
    sets = {"no mismatch": loop_params(), "seed 4": loop_params()}
    calibrated = {"no mismatch": {8.0: calibration(1, 3), 12.8: calibration(4, 3), 16.0: calibration(6, 3)},
                  "seed 4": {8.0: calibration(1, 3, failed=True), 12.8: calibration(4, 2),
                             16.0: calibration(6, 2)}}
    model = FakeModel([0.7e-6, 0.8e-6, 0.9e-6, 1.0e-6])
    results, missing, left_out = model_bench.settle_runs(model, sets, calibrated)
    print(capsys.readouterr().out)
    assert len(results["no mismatch"]) == 4 and results["seed 4"] == []
    assert missing == [] and len(left_out) == 1 and "seed 4" in left_out[0] and "2.0 GHz" in left_out[0]
    assert model_bench.slowest(results) == pytest.approx(1.0e-6)

    print("with no calibrated end anywhere, the reasons stand in for the figure")
    calibrated["no mismatch"][16.0]["cal_failed"] = True
    model = FakeModel([])
    results, missing, left_out = model_bench.settle_runs(model, sets, calibrated)
    assert model.lengths == [] and not any(results.values())
    assert len(missing) == 2 and "4.0 GHz" in missing[0] and "2.0 GHz" in missing[1]


def test_the_highest_net_current_seed_runs_no_step():
    sets = {"no mismatch": loop_params(), "seed 3": loop_params(), "seed 9": loop_params()}
    for label, rank in zip(sets, ("nominal", "highest", "lowest")):
        sets[label]["net_current"] = rank
    ends = {8.0: calibration(1, 3), 12.8: calibration(4, 3), 16.0: calibration(6, 3)}
    calibrated = {label: dict(ends) for label in sets}
    model = FakeModel([0.7e-6] * 4 + [1.2e-6] * 4)
    results, missing, left_out = model_bench.settle_runs(model, sets, calibrated)
    assert results["seed 3"] == [] and len(results["no mismatch"]) == len(results["seed 9"]) == 4
    assert missing == [] and left_out == [] and model.answers == []
    assert model_bench.slowest(results) == pytest.approx(1.2e-6)
