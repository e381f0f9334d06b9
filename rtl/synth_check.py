#!/usr/bin/env python3
"""Check a Yosys synthesis log against the list of accepted warnings."""

import re
import sys
from pathlib import Path

WARNING = re.compile(r"\bwarning:", re.IGNORECASE)
CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$")
LATCH = re.compile(r"\$_(DLATCH|SR)_|\$(dlatch|adlatch|dlatchsr|sr)\b")


class CheckError(Exception):
    pass


def read_allowed(path):
    """Return [(pattern, reason)] from the accepted-warnings file."""
    entries = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if line[0].isspace():
            if not entries:
                raise CheckError(f"{path}:{number}: reason without a pattern")
            entries[-1][1].append(line.strip())
            continue
        try:
            pattern = re.compile(line.strip())
        except re.error as error:
            raise CheckError(f"{path}:{number}: bad pattern: {error}") from error
        entries.append((pattern, []))
    for pattern, reason in entries:
        if not reason:
            raise CheckError(f"{path}: no reason given for '{pattern.pattern}'")
    return [(pattern, " ".join(reason)) for pattern, reason in entries]


def check_log(log_path, allowed):
    """Return (cell count, accepted warning lines); raise on any fault."""
    text = Path(log_path).read_text(errors="replace")
    lines = text.splitlines()
    if "End of script." not in text:
        raise CheckError(f"{log_path}: Yosys did not reach the end of its script")

    # Sort every warning into accepted or not
    accepted, unlisted = [], []
    for line in lines:
        if WARNING.search(line):
            if any(pattern.search(line) for pattern, _ in allowed):
                accepted.append(line)
            else:
                unlisted.append(line)
    if unlisted:
        raise CheckError("unlisted warnings:\n  " + "\n  ".join(unlisted))

    # Read the last statistics block
    starts = [i for i, line in enumerate(lines) if "Printing statistics" in line]
    if not starts:
        raise CheckError(f"{log_path}: no statistics section")
    block = lines[starts[-1]:]
    counts = [int(m.group(1)) for m in (CELLS.match(line) for line in block) if m]
    if not counts:
        raise CheckError(f"{log_path}: no cell count in the statistics")
    latches = [line.strip() for line in block if LATCH.search(line)]
    if latches:
        raise CheckError("latches left: " + ", ".join(latches))
    return counts[0], accepted


def main(argv):
    if len(argv) != 3:
        print("usage: synth_check.py YOSYS_LOG ACCEPTED_WARNINGS", file=sys.stderr)
        return 2
    try:
        allowed = read_allowed(argv[2])
        cells, accepted = check_log(argv[1], allowed)
    except (CheckError, OSError) as error:
        print(f"synth: FAIL {error}", file=sys.stderr)
        return 1
    print(f"synth: {len(accepted)} accepted warnings, no latch")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
