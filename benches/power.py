#!/usr/bin/env python3
# Supply power at 4.0 GHz

import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop as loop_bench  # noqa: E402
import spur  # noqa: E402
from measure import power, signals  # noqa: E402
from model import fit  # noqa: E402

bench = spur.bench

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
TARGET = RATIO * REFERENCE_HZ
BUFFER = spur.BUFFER
SOURCE_OHMS = spur.SOURCE_OHMS
ENABLE = 0.2e-9
START = 0.3e-9
CYCLES = 1
FREQUENCY_TOLERANCE = 0.02
BUDGET_MINUTES = 1.0

# The whole deck takes the loop bench's transistor-run tolerances with
# chgtol at 1e-15, which cut its Newton iterations by a quarter at tt, and
# its KLU solver (doc/notes/sparse-solver-operating-points.md).
OPTIONS = "method=gear rshunt=1e10 chgtol=1e-15 vntol=1e-5 abstol=1e-10 klu"

# Logic estimate. The flop's clock energy is the internal energy on CLK of
# DFFHQNx1_ASAP7_75t_L (ASAP7 7.5-track LVT library, TT corner, about
# 0.53 fJ on each clock edge from VDD) and its clock pin of 0.49 fF charged
# at 0.7 V. A toggle of any cell's output takes 1 fJ, the internal energy of
# a NAND2xp5 (about 0.15 fJ) and about 1.5 fF of fan-out and wire. Every
# cell leaks at most 2.3 nW, the flop's largest leakage state. A fifth of
# the cells toggle each cycle.
CLOCK_ENERGY = 1.3e-15
TOGGLE_ENERGY = 1.0e-15
ACTIVITY = 0.2
LEAKAGE = 2.3e-9
SYNTH_LOG = ROOT / "build" / "synth" / "yosys.log"
TOP = "sinter_ctrl"
DOMAINS = {"ref_clk": "reference", "div_clk": "divider", "ratio_clk": "ratio register"}
DOMAIN_SCRIPT = ("read_slang {sources} --top {top}; hierarchy -top {top}; proc; flatten; opt_clean; "
                 "simplemap t:*dff*; "
                 + " ".join(f"log DOMAIN {clock}; select -count w:{clock} %co1:+[C] t:$_*DFF* %i;" for clock in DOMAINS))


class BenchError(RuntimeError):
    pass


# Whole deck

def top_wiring():
    """The top's instances as it wires them, each leaf on a supply of its own."""
    ports, instances = loop_bench.top_cell()
    if "vdd" not in ports or "vss" not in ports:
        raise BenchError("the top has no vdd or vss port")
    lines, blocks = [], []
    for instance in instances:
        nodes = []
        for node in instance["nodes"]:
            if node == "vdd":
                nodes.append(f"vdd_{instance['name']}")
            else:
                nodes.append("0" if node == "vss" else node)
        lines.append(f"{instance['name']} {' '.join(nodes)} {instance['cell']}")
        blocks.append((instance["name"], instance["cell"]))
    return ports, lines, blocks


def codes(band, trim):
    levels = {f"band{bit}": band >> bit & 1 for bit in range(3)}
    levels.update({f"trim{bit}": trim >> bit & 1 for bit in range(3)})
    levels.update(bench.ratio_controls(RATIO))
    levels.update(aux_en=1, cal=0, force_en=1, sel0=1, sel1=1, bias_en=1, out_en=1)
    return levels


def whole_deck(env, text, band, trim, level, bias_start):
    ports, lines, blocks = top_wiring()
    levels = codes(band, trim)
    driven = set(levels) | {"ref", "clk_out", "fdiv", "pfd_en", "vtest", "vdd", "vss"}
    missing = [port for port in ports if port not in driven]
    if missing:
        raise BenchError(f"the top has ports that the deck does not drive: {', '.join(missing)}")
    ring = next(name for name, cell in blocks if cell == "ring")
    supplies = "\n".join(f"vsupply_{name} vdd_{name} 0 {{vdd}}" for name, _ in blocks)
    statics = "\n".join(f"vcode_{net} {net} 0 {'{vdd}' if value else 0}" for net, value in levels.items())
    probes = ["v(clk_out)", "v(fdiv)", "v(ref)", "v(vctrl)", "v(vx)", "v(up)", "v(dn)"] + \
        [f"i(vsupply_{name})" for name, _ in blocks]
    deck = bench.header(env, "* every analog block at 4.0 GHz, the loop held open through the force path",
                        OPTIONS) + f"""
.include {bench.KITCELLS}
.include {bench.DIVIDER}

* reference pad
{bench.REFERENCE_SOURCE}
{bench.reference_pad("ref")}

* detector enable through a kit buffer once the operating point is found;
* the other logic outputs are static codes
venable enable_source 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 20e-12:.4e} {{vdd}})
xbuffer_enable enable_source vdd 0 pfd_en {BUFFER}
{statics}

* test input through a source impedance, selected onto the force switch
vtest_source test_source 0 {level:.6f}
rtest test_source vtest {SOURCE_OHMS}

* leaves as the top wires them, each on its own supply
{supplies}
{chr(10).join(lines)}
cload clk_out 0 20f

{bias_start}
{spur.kick(text, ring)}

.control
set wr_singlescale
set wr_vecnames
tran 1p {START + CYCLES * PERIOD + 20e-12:.6e} 0 {1 / (50 * 1.5 * TARGET):.3e}
wrdata whole.txt {' '.join(probes)}
.endc
.end
"""
    return deck, probes, blocks


def ring_nodesets(nodesets, ring):
    """The probe's starting point for the ring, bias and buffer nodes, renamed onto the whole deck's instances."""
    kept = []
    for line in nodesets.splitlines():
        for prefix, renamed in (("xring.", f"{ring}."), ("xbias.", "xbias."), ("xout.", "xout.")):
            if line.startswith(f".nodeset v({prefix}"):
                kept.append(line.replace(f"v({prefix}", f"v({renamed}", 1))
    return "\n".join(kept)


# Logic estimate

def logic_estimate(rates):
    """The logic's power by clock domain, from the synthesised cell counts and the flops of each domain."""
    if not SYNTH_LOG.is_file():
        raise BenchError(f"{SYNTH_LOG} is missing: run make synth first")
    counts, total = power.cell_counts(SYNTH_LOG.read_text(), TOP)
    flops, gates = power.flops_and_gates(counts)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no SystemVerilog sources in rtl/")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "domains.log"
        result = subprocess.run(["yosys", "-q", "-l", str(log), "-p",
                                 DOMAIN_SCRIPT.format(sources=" ".join(sources), top=TOP)],
                                cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
        if result.returncode != 0 or not log.is_file():
            raise BenchError(f"yosys could not count the clock domains: {result.stderr[-500:]}")
        domain_flops = power.domain_counts(log.read_text(), DOMAINS)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    share = sum(domain_flops.values())
    print(f"  synthesised netlist: {total} cells, {flops} flip-flops and {gates} other cells; flops at the RTL "
          + ", ".join(f"{count} on {clock}" for clock, count in domain_flops.items())
          + f"; other cells split in the same ratio (yosys {cpu:.1f} CPU seconds)", flush=True)
    found = {}
    for clock, count in domain_flops.items():
        domain_flop_count = flops * count / share
        domain_gates = gates * count / share
        found[DOMAINS[clock]] = power.logic_power(domain_flop_count, domain_gates, rates[clock], CLOCK_ENERGY,
                                                  TOGGLE_ENERGY, ACTIVITY, LEAKAGE)
    return found, cpu


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    print(f"power bench: corner {env['SIGNOFF_CORNER']}, vdd {vdd} V, ring at {TARGET / 1e9:.1f} GHz, divider at "
          f"N = {RATIO}; analog blocks on transistors (schematic), the logic estimated", flush=True)
    text, extra = spur.leaf_text(env)
    if extra:
        raise BenchError("the corner's netlist lacks " + ", ".join(path.stem for path in extra))
    runs = bench.Runs()

    # Bias leaf, search levels, and the band and level for 4.0 GHz
    print("bias leaf onto its orbit", flush=True)
    bias_start, _ = bench.settle_bias(env, text, runs)
    ladder, _ = spur.front_run(env, text, bias_start, runs, divider_drive=False)
    print(f"  V_lo {ladder['lo']:.4f}, V_mid {ladder['mid']:.4f}, V_hi {ladder['hi']:.4f} V", flush=True)
    print("ring with the bias leaf: the band the search picks for 4.0 GHz, and its level from the first probe's "
          "K_VCO/f; the clock is checked in the whole deck", flush=True)
    search = spur.ring_band(env, text, [], bias_start, ladder, TARGET, runs)
    band, level = search["band"], search["estimate"]
    if not ladder["lo"] <= level <= ladder["hi"]:
        raise BenchError(f"band {band} holds 4.0 GHz at about {level:.4f} V, outside V_lo to V_hi")
    filter_ = fit.filter_values(text, env["SIGNOFF_RSCALE"], env["SIGNOFF_CSCALE"])
    trim = spur.gain_trim(search["slope"], filter_["r1"])
    if trim is None:
        raise BenchError(f"K_VCO/f {search['slope']:.3f} per volt lies beyond the gain calibration's reach")
    print(f"  band {band}, level {level:.4f} V; trim {trim}, the code the gain calibration picks for K_VCO/f "
          f"{search['slope']:.3f} per volt with the nominal I_CPM and R1 at this corner", flush=True)

    # Whole deck
    deck, probes, blocks = whole_deck(env, text, band, trim, level, bias_start)
    stop = START + CYCLES * PERIOD + 20e-12
    print(f"every analog block, force path on the test input at {level:.4f} V, detector enabled at "
          f"{ENABLE * 1e9:.1f} ns, supply currents over {CYCLES} reference cycle from {START * 1e9:.1f} ns",
          flush=True)
    data = bench.simulate(env, "whole", deck, stop, probes, runs,
                          f", {stop * 1e9:.2f} ns")

    # Ring and divider in the window
    clock = signals.edges(data["time"], data["v(clk_out)"], vdd / 2, "rise")
    inside = clock[(clock >= START) & (clock <= START + CYCLES * PERIOD)]
    frequency = signals.frequency(inside)
    divider = signals.edges(data["time"], data["v(fdiv)"], vdd / 2, "rise")
    print(f"  clock {frequency / 1e9:.4f} GHz over the window; divider edges at "
          + ", ".join(f"{edge * 1e9:.3f}" for edge in divider) + " ns", flush=True)
    window = (data["time"] >= START) & (data["time"] <= START + CYCLES * PERIOD)
    means = {node: power.window_average(data["time"], data[f"v({node})"], START, PERIOD, CYCLES)
             for node in ("vctrl", "vx", "up", "dn")}
    print(f"  over the window vctrl {means['vctrl']:.4f} V and vx {means['vx']:.4f} V on average; the detector's up "
          f"and down outputs high {means['up'] / vdd:.1%} and {means['dn'] / vdd:.1%} of the time, vctrl from "
          f"{data['v(vctrl)'][window].min():.4f} to {data['v(vctrl)'][window].max():.4f} V", flush=True)
    if abs(frequency / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"the ring ran at {frequency / 1e9:.4f} GHz, more than {FREQUENCY_TOLERANCE:.0%} from "
                         f"{TARGET / 1e9:.1f} GHz")

    # Supply power of each block
    shares = {}
    for name, cell in blocks:
        current = -power.window_average(data["time"], data[f"i(vsupply_{name})"], START, PERIOD, CYCLES)
        shares[cell] = current * vdd
    analog = sum(shares.values())
    for cell, value in shares.items():
        print(f"  {cell}: {value * 1e3:.4f} mW ({value / analog:.1%})", flush=True)

    # Logic estimate
    print("logic, estimated from the synthesised netlist, not simulated", flush=True)
    logic, yosys_cpu = logic_estimate({"ref_clk": REFERENCE_HZ, "div_clk": frequency / RATIO,
                                        "ratio_clk": frequency / RATIO})
    for domain, value in logic.items():
        print(f"  {domain} domain: {value * 1e3:.4f} mW", flush=True)
    print(f"  {CLOCK_ENERGY * 1e15:.1f} fJ a flop a clock cycle, {TOGGLE_ENERGY * 1e15:.1f} fJ a toggle, "
          f"{ACTIVITY:.0%} of cells toggling each cycle, {LEAKAGE * 1e9:.1f} nW leakage a cell; the divider domain "
          f"at {frequency / RATIO / 1e6:.1f} MHz", flush=True)
    logic_total = sum(logic.values())

    spice_cpu, script_cpu = spur.cpu_total(runs)
    total_cpu = spice_cpu + script_cpu + yosys_cpu
    print("CPU minutes by run: " + ", ".join(f"{name} {cpu / 60:.3f}" for name, cpu in runs.items), flush=True)
    print(f"CPU minutes: {spice_cpu / 60:.2f} in ngspice, {yosys_cpu / 60:.2f} in yosys, {script_cpu / 60:.2f} "
          f"in this script, {total_cpu / 60:.2f} in all (budget {BUDGET_MINUTES})", flush=True)
    print("Figures: analog power simulated on the schematic, logic power an estimate")
    for cell, value in shares.items():
        print(f"{cell}_mw = {value * 1e3:.4f}")
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"logic_mw_estimate = {logic_total * 1e3:.4f}")
    print(f"total_mw = {(analog + logic_total) * 1e3:.4f}")
    print(f"ring_ghz = {frequency / 1e9:.4f}")
    print(f"band = {band}")
    print(f"cpu_minutes = {total_cpu / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
