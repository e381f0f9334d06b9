# Jitter budget

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import jitter, linear_loop  # noqa: E402
from model.jitter import JitterError  # noqa: E402

from mash_textbook import mash111  # noqa: E402

# The bench file shares its name with the model package
_spec = importlib.util.spec_from_file_location("model_bench_jitter", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE_HZ = 250e6
CARRIER_HZ = 3.2e9
BOLTZMANN = 1.380649e-23
FILTER = {key: linear_loop.NOMINAL[key] for key in ("r1", "c1", "c2", "r2", "c3")}
LOOP = dict(linear_loop.NOMINAL, icp=40e-6, i_aux=30e-6, kvco_per_volt=1.0)


# Integration

def test_flat_psd_integrates_to_its_level_times_the_band():
    print("a flat -100 dBc/Hz from 1 kHz to 100 MHz, by hand 2e-10 x (1e8 - 1e3) rad^2")
    offsets = np.logspace(2, 9, 50)
    psd = np.full(len(offsets), jitter.psd_from_dbc(-100.0))
    variance = jitter.integrate(offsets, psd)
    assert variance == pytest.approx(2e-10 * (1e8 - 1e3), rel=1e-9)
    seconds = jitter.jitter_s(variance, CARRIER_HZ)
    assert seconds == pytest.approx(math.sqrt(2e-10 * (1e8 - 1e3)) / (2 * math.pi * CARRIER_HZ), rel=1e-9)
    print(f"  {seconds * 1e12:.4f} ps")


def test_power_laws_integrate_exactly_on_a_coarse_grid():
    print("1/f and 1/f^2 on five points a decade against their integrals by hand")
    offsets = np.logspace(3, 8, 26)
    assert jitter.integrate(offsets, 1e-6 / offsets) == pytest.approx(1e-6 * math.log(1e5), rel=1e-9)
    assert jitter.integrate(offsets, 1e-2 / offsets ** 2) == pytest.approx(1e-2 * (1e-3 - 1e-8), rel=1e-9)


def test_doubling_a_source_moves_its_jitter_by_root_two():
    offsets = jitter.OFFSETS_HZ
    psd = 1e-4 / offsets ** 2 + 1e-13
    one = jitter.jitter_s(jitter.integrate(offsets, psd), CARRIER_HZ)
    two = jitter.jitter_s(jitter.integrate(offsets, 2 * psd), CARRIER_HZ)
    print(f"  {one * 1e12:.4f} ps, doubled {two * 1e12:.4f} ps")
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9)


def test_integration_refuses_a_grid_short_of_the_band_or_garbled_values():
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(4, 8, 10), np.ones(10))
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(3, 8, 10), np.ones(9))
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(3, 8, 10), np.full(10, np.nan))
    with pytest.raises(JitterError):
        jitter.integrate(np.logspace(3, 8, 10)[::-1], np.ones(10))


# Loop shaping

def test_reference_passes_and_ring_is_held_at_low_offsets():
    print("at 1 kHz G is huge: the reference reaches the output N^2 times, the ring hardly at all")
    offsets = np.array([1e3, 1e8])
    ones = np.ones(2)
    inputs = {name: ones for name in jitter.SOURCES}
    shaped = jitter.output_spectra(offsets, LOOP, REFERENCE_HZ, 12.8, inputs)
    assert shaped["reference"][0] == pytest.approx(12.8 ** 2, rel=1e-3)
    assert shaped["ring"][0] < 1e-6
    print(f"  at 100 MHz: reference x{shaped['reference'][1]:.3g}, ring x{shaped['ring'][1]:.4f}")
    assert shaped["reference"][1] < 0.05 * 12.8 ** 2
    assert shaped["ring"][1] == pytest.approx(1.0, abs=0.05)


def test_low_and_high_pass_add_to_one():
    offsets = np.logspace(3, 8, 11)
    gain, low, high = jitter.loop_transfers(offsets, LOOP, REFERENCE_HZ)
    assert np.allclose(low + high, 1.0)
    assert np.allclose(low, gain / (1 + gain))


# Impulse sensitivity from kicks

def synthetic_crossings(period, kicks, shifts, count=60, lag=0.2):
    """Crossings of eight nodes both ways, every period/16, and the same with each kick's shift after lag periods."""
    reference, kicked = [], []
    for series in range(16):
        times = 1e-10 + series * period / 16 + period * np.arange(count)
        delay = np.zeros(count)
        for kick, shift in zip(kicks, shifts):
            delay[times > kick + lag * period] += shift
        reference.append(times)
        kicked.append(times + delay)
    return reference, kicked


def test_kick_shifts_recovered_in_order():
    period = 312.5e-12
    kicks = 1e-9 + (1 - 1 / 7) * period * np.arange(7)
    shifts = np.array([-2.0, -1.0, 0.5, 0.3, -0.2, -1.5, -2.6]) * 1e-12
    times, delays = jitter.crossing_delays(*synthetic_crossings(period, kicks, shifts), period)
    found = jitter.kick_shifts(times, delays, kicks, period, 0.55)
    print("  " + " ".join(f"{value * 1e15:.0f}" for value in found) + " fs")
    assert np.allclose(found, shifts, atol=1e-17)


def test_isf_of_a_synthetic_kick_set():
    print("sensitivity a + b cos(2 pi x) rad/fC: mean a, rms sqrt(a^2 + b^2/2)")
    a, b = 0.03e15, 0.05e15
    period, charge = 312.5e-12, 0.5e-15
    phases = (np.arange(20) + 0.3) / 20
    radians = (a + b * np.cos(2 * np.pi * phases)) * charge
    shifts = -radians * period / (2 * np.pi)
    values = jitter.sensitivity(shifts, charge, period)
    mean, rms = jitter.isf_moments(phases, values)
    print(f"  mean {mean * 1e-15:.4f}, rms {rms * 1e-15:.4f} rad/fC")
    assert mean == pytest.approx(a, rel=0.01)
    assert rms == pytest.approx(math.sqrt(a ** 2 + b ** 2 / 2), rel=0.01)


def test_a_later_crossing_is_a_lagging_phase():
    values = jitter.sensitivity([1e-12, -1e-12], 1e-15, 312.5e-12)
    assert values[0] < 0 < values[1]
    assert values[1] == pytest.approx(2 * math.pi / 312.5 / 1e-15, rel=1e-9)


def test_a_kick_outside_the_linear_range_fails():
    with pytest.raises(JitterError):
        jitter.sensitivity([30e-12], 1e-15, 312.5e-12)


def test_kick_phase_is_taken_from_the_node_own_rise():
    rising = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    assert np.allclose(jitter.kick_phases([2.25e-9, 3.9e-9, 4.5e-9], rising), [0.25, 0.9, 0.5])
    with pytest.raises(JitterError):
        jitter.kick_phases([0.5e-9], rising)


def test_copies_that_lose_each_other_fail():
    period = 312.5e-12
    reference, kicked = synthetic_crossings(period, [2e-9], [100e-12])
    with pytest.raises(JitterError):
        jitter.crossing_delays(reference, kicked, period)
    reference, kicked = synthetic_crossings(period, [2e-9], [1e-12])
    kicked[3] = kicked[3][:20]
    with pytest.raises(JitterError):
        jitter.crossing_delays(reference, kicked, period)


def test_kicks_with_no_window_between_them_fail():
    period = 312.5e-12
    kicks = 1e-9 + 0.3 * period * np.arange(4)
    times, delays = jitter.crossing_delays(*synthetic_crossings(period, kicks, np.zeros(4)), period)
    with pytest.raises(JitterError):
        jitter.kick_shifts(times, delays, kicks, period, 0.55)


# Ring phase noise

def flat_class(sensitivity, white, count=4, flicker=0.0, phases=8):
    frequencies = np.logspace(3, 10, 8)
    noise = np.tile(white + flicker / frequencies, (phases, 1))
    return {"count": count, "isf_phase": (np.arange(10) + 0.5) / 10, "isf": np.full(10, sensitivity),
            "noise_phase": np.arange(phases) / phases, "noise_frequency": frequencies, "noise": noise}


def test_hajimiri_white_noise_by_hand():
    print("h = 5e13 rad/C, 2e-23 A^2/Hz white on four nodes: S = 4 h^2 i^2 / w^2")
    offsets = np.array([1e5, 1e6, 1e7])
    found = jitter.ring_stage_noise(offsets, {"p0": flat_class(5e13, 2e-23)}, CARRIER_HZ)
    expected = 4 * (5e13) ** 2 * 2e-23 / (2 * math.pi * offsets) ** 2
    assert np.allclose(found, expected, rtol=1e-6)
    print(f"  L(1 MHz) {jitter.dbc_from_psd(found[1]):.1f} dBc/Hz")


def test_flicker_folds_through_the_mean_sensitivity_alone():
    print("a sensitivity of zero mean passes no flicker; a constant one passes all of it")
    offsets = np.array([1e4])
    odd = flat_class(0.0, 1e-30, flicker=1e-17)
    odd["isf_phase"] = (np.arange(20) + 0.5) / 20
    odd["isf"] = 5e13 * np.cos(2 * np.pi * odd["isf_phase"])
    whole = 5e13 ** 2 * 1e-21 / (2e4 * math.pi) ** 2
    assert jitter.ring_stage_noise(offsets, {"p0": odd}, CARRIER_HZ)[0] < 1e-3 * whole
    even = flat_class(5e13, 1e-30, count=1, flicker=1e-17)
    found = jitter.ring_stage_noise(offsets, {"p0": even}, CARRIER_HZ)[0]
    assert found == pytest.approx(5e13 ** 2 * 1e-21 / (2e4 * math.pi) ** 2, rel=1e-3)


def test_noise_weighted_where_the_sensitivity_is():
    print("noise only in the half cycle where the sensitivity is: twice the white phase noise of spreading it")
    offsets = np.array([1e6])
    base = flat_class(0.0, 1e-23, count=1, phases=16)
    base["isf_phase"] = (np.arange(40) + 0.5) / 40
    base["isf"] = np.where(base["isf_phase"] < 0.5, 5e13, 0.0)
    first = (np.arange(16) / 16 < 0.5)[:, None] * np.ones((16, 8), dtype=bool)
    on = dict(base, noise=np.where(first, 2e-23, 1e-40))
    off = dict(base, noise=np.where(first, 1e-40, 2e-23))
    spread = dict(base, noise=np.full((16, 8), 1e-23))
    high = jitter.ring_stage_noise(offsets, {"p0": on}, CARRIER_HZ)[0]
    low = jitter.ring_stage_noise(offsets, {"p0": off}, CARRIER_HZ)[0]
    middle = jitter.ring_stage_noise(offsets, {"p0": spread}, CARRIER_HZ)[0]
    assert high > 10 * low
    assert high / middle == pytest.approx(2.0, rel=0.15)


def test_ring_noise_with_a_garbled_class_fails():
    offsets = np.array([1e6])
    bad = flat_class(5e13, 1e-23)
    bad["noise"] = bad["noise"][:, :5]
    with pytest.raises(JitterError):
        jitter.ring_stage_noise(offsets, {"p0": bad}, CARRIER_HZ)
    missing = flat_class(5e13, 1e-23)
    del missing["isf"]
    with pytest.raises(JitterError):
        jitter.ring_stage_noise(offsets, {"p0": missing}, CARRIER_HZ)


def test_control_voltage_noise_becomes_frequency_noise():
    offsets = np.array([1e6])
    found = jitter.frequency_noise_to_phase(offsets, [1e3, 1e8], [1e-14, 1e-14], 3e9)
    assert found[0] == pytest.approx((3e9 / 1e6) ** 2 * 1e-14, rel=1e-9)


# Filter resistors

def test_resistor_noise_at_low_offsets_divides_over_the_capacitors():
    print("at 1 kHz R1 sees C1 against C2 + C3, and R2 sees C1 + C2 against C3")
    parts = jitter.resistor_noise(np.array([1e3]), FILTER, 300.0)
    c1, c2, c3 = FILTER["c1"], FILTER["c2"], FILTER["c3"]
    total = c1 + c2 + c3
    assert parts["r1"][0] == pytest.approx(4 * BOLTZMANN * 300 * FILTER["r1"] * (c1 / total) ** 2, rel=1e-3)
    assert parts["r2"][0] == pytest.approx(4 * BOLTZMANN * 300 * FILTER["r2"] * ((c1 + c2) / total) ** 2, rel=1e-3)
    hot = jitter.resistor_noise(np.array([1e3]), FILTER, 600.0)
    assert hot["r2"][0] / parts["r2"][0] == pytest.approx(2.0, rel=1e-9)


def test_filter_with_a_garbled_value_fails():
    with pytest.raises(JitterError):
        jitter.resistor_noise(np.array([1e3, 1e4]), dict(FILTER, r2=-1.0), 300.0)


# Pumps

def pump_state(duty, vc, vx, both):
    frequencies = np.array([1e2, 1e9])
    return {"duty": duty, "frequency": frequencies, "vc": np.full(2, vc), "vx": np.full(2, vx),
            "sum": np.full(2, both)}


def test_pump_noise_at_low_offsets_is_referred_by_the_net_current():
    print("at 1 kHz both capacitors integrate alike: theta = 2 pi i / (I_M - I_S), times the duty")
    offsets = np.array([1e3])
    states = {"up": pump_state(0.04, 1e-24, 1e-40, 1e-24)}
    found = jitter.pump_input_noise(offsets, LOOP, states)[0]
    assert found == pytest.approx(0.04 * (2 * math.pi) ** 2 * 1e-24 / 10e-6 ** 2, rel=0.02)


def test_pump_noise_correlation_changes_the_sum():
    print("the same noise into vc and vx, in step and against it, at 10 MHz")
    offsets = np.array([1e7])
    together = jitter.pump_input_noise(offsets, LOOP, {"up": pump_state(0.1, 1e-24, 1e-24, 4e-24)})[0]
    apart = jitter.pump_input_noise(offsets, LOOP, {"up": pump_state(0.1, 1e-24, 1e-24, 1e-40)})[0]
    alone = jitter.pump_input_noise(offsets, LOOP, {"up": pump_state(0.1, 1e-24, 1e-24, 2e-24)})[0]
    assert together > alone > apart
    doubled = jitter.pump_input_noise(offsets, LOOP, {"up": pump_state(0.2, 1e-24, 1e-24, 2e-24)})[0]
    assert doubled == pytest.approx(2 * alone, rel=1e-9)


def test_pump_state_with_a_bad_duty_or_a_missing_spectrum_fails():
    with pytest.raises(JitterError):
        jitter.pump_input_noise(np.array([1e3]), LOOP, {"up": pump_state(1.5, 1e-24, 1e-24, 2e-24)})
    state = pump_state(0.1, 1e-24, 1e-24, 2e-24)
    del state["sum"]
    with pytest.raises(JitterError):
        jitter.pump_input_noise(np.array([1e3]), LOOP, {"up": state})


def test_detector_duty_from_known_lags():
    print("lags of +10 and -30 ps in turn with 60 ps of reset overlap")
    mean = 12.0
    lags = np.tile([10e-12, -30e-12], 50)
    phase = -lags * mean * REFERENCE_HZ
    up, down, lag = jitter.detector_duty(phase, np.full(100, mean), mean, REFERENCE_HZ, 60e-12)
    assert up == pytest.approx(REFERENCE_HZ * (60e-12 + 5e-12), rel=1e-9)
    assert down == pytest.approx(REFERENCE_HZ * (60e-12 + 15e-12), rel=1e-9)
    assert lag == pytest.approx(-10e-12, rel=1e-9)
    swapped = jitter.detector_duty(-phase, np.full(100, mean), mean, REFERENCE_HZ, 60e-12)
    assert swapped[0] == pytest.approx(down) and swapped[1] == pytest.approx(up)


def test_detector_duty_refuses_unequal_sequences():
    with pytest.raises(JitterError):
        jitter.detector_duty(np.zeros(10), np.full(9, 12.0), 12.0, REFERENCE_HZ, 60e-12)


# Modulator

def test_modulator_lines_of_a_sinusoid():
    print("a phase of 1e-3 cycles peak at bin 100 of 4096: one line of (2 pi 1e-3)^2 / 2")
    count = 4096
    phase = 1e-3 * np.sin(2 * np.pi * 100 * np.arange(count) / count)
    frequencies, power = jitter.modulator_lines(phase, REFERENCE_HZ)
    index = int(np.argmax(power))
    assert frequencies[index] == pytest.approx(100 * REFERENCE_HZ / count)
    assert power[index] == pytest.approx((2 * math.pi * 1e-3) ** 2 / 2, rel=1e-9)
    assert jitter.band_power(frequencies, power) == pytest.approx(power[index], rel=1e-9)
    assert jitter.band_power(frequencies, power, (1e3, 1e6)) == pytest.approx(0.0, abs=1e-20)


def test_modulator_of_the_plan_loop_is_a_few_picoseconds():
    loop = dict(FILTER, main_up=40e-6, main_dn=40e-6, aux_up=30e-6, aux_dn=30e-6, kvco_per_volt=1.0, reset_s=60e-12)
    ratios, mean = 12 + mash111(2000 + (1 << 13), 3277, bits=12), 12 + 3277 / 4096
    phase = jitter.modulator_sequence(loop, REFERENCE_HZ, ratios, mean)
    lines = jitter.modulator_lines(phase[2000:], REFERENCE_HZ)
    value = jitter.jitter_s(jitter.band_power(*lines), REFERENCE_HZ * mean)
    print(f"  {value * 1e12:.2f} ps with a 12-bit fraction")
    assert len(phase) == 2000 + (1 << 13) and mean == pytest.approx(12 + 3277 / 4096)
    assert 1.0e-12 < value < 6e-12


def test_pump_mismatch_folds_modulator_noise_into_the_band():
    print("down currents 30% under the up currents against matched pumps")
    matched = dict(FILTER, main_up=40e-6, main_dn=40e-6, aux_up=30e-6, aux_dn=30e-6, kvco_per_volt=1.0,
                   reset_s=60e-12)
    skewed = dict(matched, main_dn=28e-6, aux_dn=21e-6)
    ratios, mean = 12 + mash111(2000 + (1 << 13), 3277, bits=12), 12 + 3277 / 4096
    found = {}
    for name, loop in (("matched", matched), ("skewed", skewed)):
        phase = jitter.modulator_sequence(loop, REFERENCE_HZ, ratios, mean)
        low = jitter.band_power(*jitter.modulator_lines(phase[2000:], REFERENCE_HZ), band=(1e3, 2e6))
        found[name] = low
        print(f"  {name}: {low:.3e} rad^2 from 1 kHz to 2 MHz")
    assert found["skewed"] > 2 * found["matched"]


def test_modulator_lines_refuse_a_short_sequence():
    with pytest.raises(JitterError):
        jitter.modulator_lines(np.zeros(8), REFERENCE_HZ)


# Worst pump set

@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_set_in_both_orders(order):
    values = {"a": 5e-12, "b": 9e-12, "c": 7e-12}
    results = {label: {"total": values[label]} for label in order}
    assert jitter.worst_set(results) == ("b", 9e-12)


def test_worst_set_refuses_a_missing_total():
    with pytest.raises(JitterError):
        jitter.worst_set({"a": {"total": 5e-12}, "b": {"total": float("nan")}})
    with pytest.raises(JitterError):
        jitter.worst_set({})


def test_summary_adds_sources_in_quadrature():
    offsets = jitter.OFFSETS_HZ
    flat = np.full(len(offsets), 1e-13)
    result = jitter.summary(offsets, {"ring": flat, "pump": 4 * flat}, CARRIER_HZ, 0.0)
    assert result["pump"] == pytest.approx(2 * result["ring"], rel=1e-9)
    assert result["total"] == pytest.approx(math.sqrt(5) * result["ring"], rel=1e-9)


# Listings from ngspice

def test_noise_table_reads_a_listing():
    table = jitter.read_noise_table(CASES / "jitter_noise_good.txt")
    assert len(table["frequency"]) == 8
    assert table["onoise_spectrum"][0] == pytest.approx(1.65240679e-10)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_header.txt", "no_such_listing.txt"])
def test_noise_table_refuses_a_bad_listing(name):
    with pytest.raises(JitterError):
        jitter.read_noise_table(CASES / name)


def test_raw_listing_and_device_sums():
    vectors = jitter.read_ascii_raw(CASES / "jitter_control_raw.txt")
    assert vectors["frequency"].tolist() == [1e3, 1e7]
    total, missing = jitter.device_noise(vectors, ["n.xring.nhead", "n.xring.nring0p_up", "n.xring.nout"])
    assert missing == ["n.xring.nout"]
    assert total[0] == pytest.approx(4e-11 ** 2 + 3e-11 ** 2)


def test_raw_listing_cut_short_fails():
    with pytest.raises(JitterError):
        jitter.read_ascii_raw(CASES / "jitter_control_short_raw.txt")
    with pytest.raises(JitterError):
        jitter.read_ascii_raw(CASES / "no_such_listing.raw")


RING = """.subckt ring vctrl outp vdd vss
Nhead vring isum vdd vdd pmos_lvt nfin=8 l=40n
Nring0p_up p0 n1 vring vdd pmos_lvt nfin=20 l=20n
Nring0p_dn p0 n1 vss vss nmos_lvt nfin=20 l=20n
Nring0n_up n0 p1 vring vdd pmos_lvt nfin=20 l=20n
Nring0n_dn n0 p1 vss vss nmos_lvt nfin=20 l=20n
Nring1p_up p1 p0 vring vdd pmos_lvt nfin=20 l=20n
Nring1p_dn p1 p0 vss vss nmos_lvt nfin=20 l=20n
Nring1n_up n1 n0 vring vdd pmos_lvt nfin=20 l=20n
Nring1n_dn n1 n0 vss vss nmos_lvt nfin=20 l=20n
Nout outp n1 vdd vdd pmos_lvt nfin=4 l=20n
Nout_n outp p1 vdd vdd pmos_lvt nfin=4 l=20n
Cband_p0 p0 vss c={ 4.6f * cscale }
Cband_n0 n0 vss c={ 4.6f * cscale }
.ends
"""


def test_stage_nodes_and_their_classes():
    nodes, supply = jitter.stage_nodes(RING)
    assert nodes == ["p0", "n0", "p1", "n1"] and supply == "vring"
    assert jitter.signature_classes(RING, nodes) == [["p0", "n0"], ["p1", "n1"]]


def test_ring_without_one_supply_fails():
    with pytest.raises(JitterError):
        jitter.stage_nodes(RING.replace("p1 p0 vring vdd pmos", "p1 p0 vdd vdd pmos"))


CUT_RING = "\n".join(RING.splitlines()[:3]) + "\n.ends\n"


def test_control_path_noise_leaves_out_the_stage_devices():
    print("1 kHz: 5e-11 total less 3e-11 of the stage device, over a gain of 1e-4 A/V")
    ring = (CUT_RING, ["p0", "n0", "p1", "n1"], "vring", [["p0", "n0"], ["p1", "n1"]])
    frequency, voltage, gain, shares = model_bench.control_noise_input(CASES / "jitter_control_raw.txt", ring)
    assert gain == pytest.approx(1e-4, rel=1e-6)
    assert voltage[0] == pytest.approx((5e-11 ** 2 - 3e-11 ** 2) / 1e-4 ** 2, rel=1e-9)
    assert "n.xring.nhead" in shares


def test_control_path_listing_without_a_stage_device_fails():
    ring = (RING, ["p0", "n0", "p1", "n1"], "vring", [["p0", "n0"], ["p1", "n1"]])
    with pytest.raises(model_bench.BenchError):
        model_bench.control_noise_input(CASES / "jitter_control_raw.txt", ring)


# The bench's own helpers

def test_kick_schedule_steps_every_phase_once():
    period = 312.5e-12
    times, stop = model_bench.kick_schedule(["p0", "p1", "p3"], period)
    assert len(times) == 7 and stop > times[-1] + 0.55 * period
    phases = np.sort(np.mod((times - times[0]) / period, 1.0))
    assert np.allclose(np.diff(phases), 1 / 7)


def test_ring_start_matches_the_ring_decks():
    line = model_bench.ring_start(["p0", "n0", "p1", "n1"], "xring")
    assert line == ".ic v(xring.p0)=0 v(xring.n0)={vdd} v(xring.p1)={vdd} v(xring.n1)=0"


def test_printed_nodes_keep_node_voltages_only():
    log = "xbias.a = 3.5e-01\nvmeter#branch = 1e-05\nsense_vc = 1e-9\nvdd = 7.0e-01\nv(icp) = 3.1e-01\n"
    assert model_bench.printed_nodes(log, {"vdd"}) == {"xbias.a": 0.35, "icp": 0.31}
