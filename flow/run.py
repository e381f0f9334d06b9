#!/usr/bin/env python3
# Control logic through the stock OpenROAD flow

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
STAGE = Path("asap7") / "sinter_ctrl" / "base"
CORNERS = ("slow", "fast")
MAX_THREADS = 4
TOOLS = ("make", "yosys", "openroad", "klayout")

NS_PER_UNIT = {"ps": 1e-3, "ns": 1.0}
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
          "antenna_violations", "unchecked_lines", "cells")


class FlowError(RuntimeError):
    pass


# Report parsing

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def parse_figures(text):
    """Figures of flow/report.tcl, with every slack in ns."""
    unit = None
    slack = {}
    counts = {}
    area = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "time_unit" and len(words) == 2:
                if words[1] not in NS_PER_UNIT or unit is not None:
                    raise ValueError
                unit = words[1]
            elif words[0] in ("setup_slack", "hold_slack") and len(words) == 3:
                if unit is None or words[1] not in CORNERS:
                    raise ValueError
                key = (words[0], words[1])
                if key in slack:
                    raise ValueError
                slack[key] = float(words[2]) * NS_PER_UNIT[unit]
            elif words[0] in COUNTS and len(words) == 2:
                if words[0] in counts:
                    raise ValueError
                counts[words[0]] = int(words[1])
            elif words[0] == "area_um2" and len(words) == 2:
                area = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"figure report line {number} unreadable: {line!r}") from None
    missing = [f"{check} {corner}" for check in ("setup_slack", "hold_slack") for corner in CORNERS
               if (check, corner) not in slack]
    missing += [name for name in COUNTS if name not in counts]
    if area is None:
        missing.append("area_um2")
    if missing:
        raise FlowError("figure report lacks " + ", ".join(missing))
    if any(value < 0 for value in counts.values()) or area <= 0:
        raise FlowError("figure report holds a negative count or no area")
    return {"slack": slack, "counts": counts, "area_um2": area}


def worst_slack(slack, check):
    """Least slack of one check over the corners, and the corner that gives it."""
    corner = min(CORNERS, key=lambda name: slack[(check, name)])
    return slack[(check, corner)], corner


def count_route_drc(report_text, log_text):
    """Violations in the detailed router's DRC report, checked against its log."""
    count = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"DRC report line unreadable: {line!r}")
    finals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not finals or "Complete detail routing" not in log_text:
        raise FlowError("the detailed route log holds no finished routing")
    if int(finals[-1]) != count:
        raise FlowError(f"detailed route log ends with {finals[-1]} violations, its report lists {count}")
    return count


def count_unplaced(log_text):
    """Cells that detailed placement could not place, from a log where it failed, or None where it did not."""
    if "DPL-0036" not in log_text:
        return None
    stated = re.findall(r"\[INFO DPL-0034\] Detailed placement failed on the following (\d+) instances", log_text)
    listed = len(re.findall(r"\[INFO DPL-0035\]", log_text))
    if len(stated) != 1 or int(stated[0]) != listed:
        raise FlowError(f"detailed placement failed, but its log states {stated} cells and lists {listed}")
    return listed


def placement_failure(logs):
    """The step whose detailed placement failed and its unplaced cells, or None."""
    for log in sorted(Path(logs).glob("*.log")):
        count = count_unplaced(log.read_text(errors="replace"))
        if count is not None:
            return log.stem, count
    return None


def placement_report(logs):
    """The lines that the bench prints for a layout whose detailed placement failed, or None.

    Unplaced cells are violations of the layout, so they are printed as the
    violations figure. Nothing was routed or timed, so no slack is printed
    and the slack rows are not measured, which fails them."""
    failed = placement_failure(logs)
    if failed is None:
        return None
    step, count = failed
    return [f"flow: detailed placement failed in step {step}, so nothing was routed or timed, and no slack is "
            f"printed",
            f"placement_violations = {count}",
            f"violations = {count}"]


def summarise(figures, drc):
    """The bench's figures, in the order they are printed."""
    counts = figures["counts"]
    if counts["unchecked_lines"]:
        raise FlowError(f"check_setup reported {counts['unchecked_lines']} lines, so some paths are not timed")
    setup, setup_corner = worst_slack(figures["slack"], "setup_slack")
    hold, hold_corner = worst_slack(figures["slack"], "hold_slack")
    parts = {
        "drc_violations": drc,
        "antenna_violations": counts["antenna_violations"],
        "max_slew_violations": counts["max_slew_violations"],
        "max_capacitance_violations": counts["max_capacitance_violations"],
        "max_fanout_violations": counts["max_fanout_violations"],
    }
    result = dict(parts)
    result["violations"] = sum(parts.values())
    for check in ("setup_slack", "hold_slack"):
        for corner in CORNERS:
            result[f"{check}_{corner}_ns"] = figures["slack"][(check, corner)]
    result["setup_slack_ns"] = setup
    result["hold_slack_ns"] = hold
    result["setup_worst_corner"] = setup_corner
    result["hold_worst_corner"] = hold_corner
    result["cells"] = counts["cells"]
    result["area_um2"] = figures["area_um2"]
    return result


# Running the flow

def thread_count():
    try:
        available = len(os.sched_getaffinity(0))
    except AttributeError:
        available = os.cpu_count() or 1
    return max(1, min(MAX_THREADS, available))


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_make(work, log, threads, *targets, variables=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"NUM_CORES={threads}", *variables, *targets]
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # Yosys's ABC can hang with a long TMPDIR
    environment["TMPDIR"] = "/tmp"
    with open(log, "a") as stream:
        stream.write(f"\n$ {' '.join(command)}\n")
        stream.flush()
        status = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"make {' '.join(targets)} exited with {status}; end of {log}:\n{tail}")


def read_header():
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        print("flow: no SIGNOFF_HEADER, run outside signoff")
        return
    lines = read_text(header, "SIGNOFF_HEADER").splitlines()
    print(f"flow: read {header} ({len(lines)} lines) and left it out, "
          "because the flow times its own slow and fast library corners")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Control logic through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR/flow or build/flow/run)")
    options = parser.parse_args(argv)

    try:
        read_header()
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError("not installed: " + ", ".join(missing))

        if options.work:
            work = options.work.resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
        else:
            work = ROOT / "build" / "flow" / "run"
        if work == ROOT or ROOT in work.parents and "build" not in work.relative_to(ROOT).parts:
            raise FlowError(f"work folder {work} lies in the source tree")

        # Start from empty stage folders, so make reruns every step
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        log = work / "flow.log"
        log.write_text("")

        threads = thread_count()
        print(f"flow: stock flow in {work} with {threads} threads, log {log}", flush=True)
        start_wall = time.monotonic()
        start_cpu = child_cpu_seconds()

        # Run the flow from synthesis to the final report. Its make lvs is
        # left out, because it fails as installed. A floorplan too small
        # stops the flow at detailed placement: its unplaced cells are
        # printed as the violations figure, with no slack, and any other
        # failure of the flow fails the bench.
        try:
            run_make(work, log, threads)
        except FlowError:
            lines = placement_report(work / "logs" / STAGE)
            if lines is None:
                raise
            for line in lines:
                print(line)
            print(f"cpu_min = {(child_cpu_seconds() - start_cpu) / 60:.2f}")
            print(f"wall_min = {(time.monotonic() - start_wall) / 60:.2f}")
            return 0
        flow_cpu = child_cpu_seconds() - start_cpu
        print(f"flow: routed and extracted, {flow_cpu / 60:.2f} CPU-minutes", flush=True)

        # Time the routed layout at both corners with the project's constraints
        run_make(work, log, threads, "run", variables=(f"RUN_SCRIPT={REPORT_SCRIPT}", "RUN_LOG_NAME_STEM=sinter_report"))
        total_cpu = child_cpu_seconds() - start_cpu
        wall = time.monotonic() - start_wall

        reports = work / "reports" / STAGE
        logs = work / "logs" / STAGE
        figures = parse_figures(read_text(reports / "sinter_figures.rpt", "figure report"))
        drc = count_route_drc(read_text(reports / "5_route_drc.rpt", "detailed route DRC report"),
                              read_text(logs / "5_2_route.log", "detailed route log"))
        result = summarise(figures, drc)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: worst setup at the {result.pop('setup_worst_corner')} corner, "
          f"worst hold at the {result.pop('hold_worst_corner')} corner")
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_cpu_min = {flow_cpu / 60:.2f}")
    print(f"cpu_min = {total_cpu / 60:.2f}")
    print(f"wall_min = {wall / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
