#!/usr/bin/env python3
# Datasheet rows from a sign-off run

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "sinter_tile.toml"
PENDING = ROOT / "signoff" / "pending"
OUTPUT = ROOT / "doc" / "datasheet_rows.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"configured", "schematic", "layout"}

# Where each bench's figures come from. A bench that lists leaf cells and is
# not named here simulates those leaves' schematics.
SOURCES = {
    "model": "model",
    "loop.freq_error_ppm": "transistor loop, settling run (behavioural ring and divider)",
    "loop.step_error_pct": "model against transistors",
    "power": "schematic, logic part estimated",
    "logic": "RTL in Icarus",
    "flow": "layout of the logic",
}

JITTER_START = "jitter budget at N"
JITTER_LINE = re.compile(r"^\s+(?P<label>[^:]+): (?P<parts>.+); total (?P<total>[0-9.]+) ps$")
JITTER_PART = re.compile(r"^(?P<name>.+?) (?P<value>[0-9.]+) ps$")
RING_LINE = re.compile(r"free-running ring at 1 MHz, band \d+: stages (?P<stages>-?[0-9.]+) dBc/Hz, "
                       r"control path (?P<control>-?[0-9.]+) dBc/Hz")
JITTER_TOLERANCE = 0.002


class RowsError(ValueError):
    pass


# Configuration

def files_of(path, root, seen=None):
    """A configuration after the files that it includes, so the specification's rows come first."""
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    try:
        includes = tomllib.loads(path.read_text()).get("include", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RowsError(f"{path}: {error}") from None
    files = []
    for name in [includes] if isinstance(includes, str) else includes:
        included = Path(root) / name
        if not included.is_file():
            raise RowsError(f"{path}: included file {name} is missing")
        files += files_of(included, root, seen)
    return files + [path]


def load_config(path, root=ROOT):
    """Corners, benches and rows of a sign-off configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no configuration {path}")
    corners, benches, rows = [], {}, {}
    for current in files_of(path, root):
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowsError(f"{current}: {error}") from None
        corners += [corner["name"] for corner in data.get("corner", [])]
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            if spec["name"] in rows:
                raise RowsError(f"row {spec['name']} is defined twice")
            if "." not in spec.get("figure", ""):
                raise RowsError(f"row {spec['name']} has no figure BENCH.NAME")
            rows[spec["name"]] = spec
    if not corners:
        raise RowsError(f"{path}: no [[corner]] in the configuration or its includes")
    return corners, benches, rows


def source_of(row, benches):
    bench = row["figure"].split(".")[0]
    for key in (row["figure"], bench):
        if key in SOURCES:
            return SOURCES[key]
    if bench not in benches:
        return "no bench configured"
    if benches[bench].get("cell"):
        return "schematic"
    raise RowsError(f"no source known for bench {bench} (row {row['name']})")


# Open items

def read_pending(path):
    """Keys and reasons of the pending list, in its order."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no pending list {path}")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or line[0].isspace():
            raise RowsError(f"{path}:{number}: a pending row needs a key and its reason")
        items.append((words[0], words[1].strip()))
    return items


def is_pending(name, row, items):
    key = f"{name}:spec:{row}"
    return any(fnmatch.fnmatchcase(key, pattern) for pattern, _ in items)


# Values

def read_values(path, rows):
    """Values of each row by corner, with the condition that each was taken at."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no values file {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise RowsError(f"{path}: the first line must be {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(HEADER):
            raise RowsError(f"{path}:{number}: {len(line)} fields, {len(HEADER)} expected")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise RowsError(f"{path}:{number}: row {name!r} is in no configuration row")
        try:
            value = float(text)
        except ValueError:
            raise RowsError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RowsError(f"{path}:{number}: value {text!r} is not finite")
        if unit != rows[name].get("unit", ""):
            raise RowsError(f"{path}:{number}: unit {unit!r} where row {name} has {rows[name].get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise RowsError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(sorted(NETLISTS))}")
        words = where.split()
        if not words:
            raise RowsError(f"{path}:{number}: no corner")
        values.setdefault(name, {}).setdefault(words[0], []).append((value, " ".join(words[1:])))
    return values


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, entries):
    """The entry furthest beyond, or least inside, the row's limit."""
    if "max" in row and "min" not in row:
        return max(entries, key=lambda entry: entry[0])
    if "min" in row and "max" not in row:
        return min(entries, key=lambda entry: entry[0])
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(entries, key=lambda entry: abs(entry[0] - middle))
    return entries[0]


def limit_text(row):
    unit = row.get("unit", "")
    unit = unit if unit in ("", "%") else f" {unit}"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "none"


def escaped(text):
    """Text that reStructuredText prints as it is."""
    text = text.replace("\\", "\\\\")
    for mark in "*`|":
        text = text.replace(mark, "\\" + mark)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def number(value):
    return f"{value:.5g}"


def judge(row, by_corner, corners):
    """Each corner's cell and the row's status."""
    expected = row.get("corners", corners)
    cells, missed, absent, conditions = {}, [], [], []
    for corner in corners:
        entries = by_corner.get(corner)
        if not entries:
            cells[corner] = "not run" if corner in expected else ""
            if corner in expected:
                absent.append(corner)
            continue
        value, condition = worst(row, entries)
        text = number(value)
        if ("min" in row or "max" in row) and not within(row, value):
            text += ", missed"
            missed.append(corner)
        if condition and condition not in conditions:
            conditions.append(condition)
        cells[corner] = text
    if len(absent) == len([corner for corner in corners if corner in expected]):
        status = "not run"
    elif absent:
        status = "not run at " + ", ".join(absent)
    elif "min" not in row and "max" not in row:
        status = "reported"
    elif row.get("stretch"):
        status = "stretch, " + ("missed" if missed else "met")
    else:
        status = "missed" if missed else "met"
    return cells, status, conditions


def build_table(corners, benches, rows, values, pending=(), config_name="sinter_tile"):
    table = []
    for name, row in rows.items():
        cells, status, conditions = judge(row, values.get(name, {}), corners)
        if is_pending(config_name, name, pending) and (status.startswith("not run") or status.endswith("missed")):
            status += " (pending)"
        source = f"{row['figure'].split('.')[0]} bench, {source_of(row, benches)}"
        if conditions:
            source += ", at " + "; ".join(condition.replace("=", " = ") for condition in conditions)
        about = row.get("about", name)
        table.append({"name": name, "about": about, "limit": limit_text(row), "cells": cells,
                      "status": status, "source": source})
    return table


# Jitter by source

def parse_jitter_log(path):
    """The jitter budget's sources for each pump set, and the free-running ring at 1 MHz."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"no model bench log {path}")
    sets, ring, inside = {}, None, False
    for line in path.read_text().splitlines():
        if line.startswith(JITTER_START):
            inside = True
            continue
        if not inside:
            continue
        if line and not line.startswith(" "):
            break
        found = RING_LINE.search(line)
        if found:
            ring = (float(found["stages"]), float(found["control"]))
            continue
        found = JITTER_LINE.match(line)
        if not found:
            continue
        parts = {}
        for part in found["parts"].split(", "):
            piece = JITTER_PART.match(part)
            if not piece:
                raise RowsError(f"{path}: unparsed jitter source {part!r}")
            parts[piece["name"]] = float(piece["value"])
        sets[found["label"].strip()] = (parts, float(found["total"]))
    if not sets:
        raise RowsError(f"{path}: no jitter budget by source")
    return sets, ring


def jitter_table(folder, corners, values):
    """Sources of the worst pump set at each corner, checked against the run's jitter row."""
    columns = {}
    for corner in corners:
        entries = values.get("jitter", {}).get(corner)
        if not entries:
            continue
        figure = max(value for value, _ in entries)
        sets, ring = parse_jitter_log(Path(folder) / "model" / corner / "command.log")
        label, (parts, total) = max(sets.items(), key=lambda item: item[1][1])
        if abs(total - figure) > JITTER_TOLERANCE:
            raise RowsError(f"the model log at {corner} gives {total} ps where the run's jitter row has {figure} ps")
        columns[corner] = {"label": label, "parts": parts, "total": total, "ring": ring}
    return columns


# Output

def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(str(width) for width in widths))
    text.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            text.append((("   * -" if index == 0 else "     -") + f" {cell}").rstrip())
    return text


def rows_text(table, corners):
    lines = []
    for entry in table:
        lines.append([f"{escaped(entry['about'])} (``{entry['name']}``)", escaped(entry["limit"])]
                     + [entry["cells"][corner] for corner in corners] + [entry["status"], entry["source"]])
    return list_table(["Row", "Limit"] + corners + ["Status", "Source"], lines, [30, 12] + [9] * len(corners) + [10, 22])


def jitter_text(columns, corners):
    if not columns:
        return ["The jitter row was not run, so no budget by source is given."]
    names = list(dict.fromkeys(name for column in columns.values() for name in column["parts"]))
    lines = [["pump set"] + [columns[corner]["label"] if corner in columns else "not run" for corner in corners]]
    for name in names:
        lines.append([name] + [f"{columns[corner]['parts'][name]:.2f}" if corner in columns
                               and name in columns[corner]["parts"] else "" for corner in corners])
    lines.append(["total"] + [f"{columns[corner]['total']:.2f}" if corner in columns else "" for corner in corners])
    for index, words in enumerate(("free-running ring stages at 1 MHz (dBc/Hz)",
                                   "free-running control path at 1 MHz (dBc/Hz)")):
        lines.append([words] + [f"{columns[corner]['ring'][index]:.1f}" if corner in columns
                                and columns[corner]["ring"] else "not in the log" if corner in columns else ""
                                for corner in corners])
    return list_table(["Source (ps rms, 1 kHz to 100 MHz)"] + corners, lines)


def pending_text(items):
    lines = [[f"``{key}``", escaped(reason)] for key, reason in items]
    return list_table(["Item", "Reason"], lines, [25, 75])


def render(table, columns, items, corners, run):
    text = [".. Generated by doc/datasheet_rows.py from the values of " + run + ".",
            ".. Do not edit. Run the generator on the run's values.csv to renew it. The open items",
            ".. come from the pending list of the checkout that the generator runs in.",
            "",
            ".. rows-begin",
            "",
            f"Figures from {run}. A figure that misses its limit is marked missed. A stretch row gates nothing, "
            "a reported row has no limit, and a row that the run did not measure is marked not run.",
            ""]
    text += rows_text(table, corners)
    text += ["", ".. rows-end", "", ".. jitter-begin", "",
             f"Jitter budget of the worst pump set at each corner, from the model bench's logs of {run}. "
             "Every figure is an estimate from simulated sensitivities and device noise, shaped by the model's loop.",
             ""]
    text += jitter_text(columns, corners)
    text += ["", ".. jitter-end", "", ".. pending-begin", ""]
    text += pending_text(items) if items else ["The pending list is empty."]
    text += ["", ".. pending-end", ""]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of rows from a sign-off run.")
    parser.add_argument("values", help="values.csv of the run (its spec folder also holds the model bench logs)")
    parser.add_argument("--run", required=True, help="words that name the run, e.g. 'the CI run of commit ...'")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--root", default=str(ROOT), help="folder that the configuration's includes are relative to")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        corners, benches, rows = load_config(args.config, Path(args.root))
        print(f"datasheet rows: {len(rows)} rows, corners {', '.join(corners)}, from {args.config}", flush=True)
        values = read_values(args.values, rows)
        print(f"read {sum(len(entries) for row in values.values() for entries in row.values())} values of "
              f"{len(values)} rows from {args.values}", flush=True)
        items = read_pending(args.pending)
        table = build_table(corners, benches, rows, values, items, Path(args.config).stem)
        columns = jitter_table(Path(args.values).parent, corners, values)
    except RowsError as error:
        print(f"datasheet rows: {error}", file=sys.stderr)
        return 1
    for entry in table:
        print(f"  {entry['name']}: {entry['status']}", flush=True)
    print(f"{len(items)} open items from {args.pending}", flush=True)
    Path(args.out).write_text(render(table, columns, items, corners, args.run))
    print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
