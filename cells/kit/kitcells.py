#!/usr/bin/env python3
# Kit logic cells for decks

import re
import sys

# Digital edges from the logic reach the analog blocks through these cells,
# and constant codes through the tie cells.
CELLS = ["BUFx2_ASAP7_75t_L", "BUFx4_ASAP7_75t_L", "INVx1_ASAP7_75t_L",
         "TIEHIx1_ASAP7_75t_L", "TIELOx1_ASAP7_75t_L"]


def extract(text, names):
    out, keep, found = [], False, set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT":
            keep = words[1] in names
            if keep:
                found.add(words[1])
        if keep:
            # OSDI devices must be named with N; the kit names them MM
            line = re.sub(r"^M", "N", line)
            line = re.sub(r"\s+w=\S+", "", line)
            out.append(line)
        if words[:1] and words[0].upper() == ".ENDS":
            keep = False
    missing = set(names) - found
    if missing:
        raise ValueError(f"kitcells: not in the kit netlist: {sorted(missing)}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: kitcells.py KIT_CDL OUT")
    with open(sys.argv[1]) as handle:
        text = handle.read()
    with open(sys.argv[2], "w") as handle:
        handle.write("* kit cells, converted from the kit's CDL by cells/kit/kitcells.py\n")
        handle.write(extract(text, CELLS))
    print(f"kitcells: {sys.argv[2]}")
