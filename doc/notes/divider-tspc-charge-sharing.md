# Divider first cell lost its output to charge sharing

The divider check (`make divider-check`, benches/divider_check.py) run on the
old TSPC cell at tt counted 13 where 14 was commanded, in the modulator's
N = 12.8 stretch 14 14 10 16 10 14 14 10 16 with a 3.2 GHz input. After most
divider edges the first cell's output (f1, the clock of cell 2) sat between
the rails for about 200 ps, and the slowest cell-clock edge measured 214.5 ps
against the check's 94 ps. This matches the miscount that the transistor
loop met at tt (see the note "Transistor divider counted one cycle short in
the loop"), though the loop deck has not been rerun with the mended cell.

Cause: in div23_tspc the dynamic first-stage node a1 was pulled down through
modout over p. When fdiv (modout) rose in the high half of the input with p
low, a1 was joined to the mid-stack node a1_z, which still held about 0.47 V
from the previous divider pulse. In a scratch deck a1 rose from 0 to 0.25 V,
a2 partly discharged and f1 crept up to 0.32 V. Only even ratios (r0 low)
leave a1_z charged, so the opening pattern with 11 and 13 never showed it.
The held state of a switched-out cell and the timing of the ratio bits were
not at fault: every cell is in its just-fired state at the load point.

Fix: the stack is swapped so that p is next to a1 and modout is at the foot.
With p low, a1 is cut off from a1_z, and p only changes while fdiv is high,
when modout holds a1_z at ground. The same check then counted every period
right at tt, ss and ff, at 3.2 GHz and at the limited ring top of each
corner, with the slowest cell-clock edge at 30.7, 44.3 and 24.3 ps. With
`--full` both inputs played all 28 directed and modulator periods at each
corner, and every count was right.
