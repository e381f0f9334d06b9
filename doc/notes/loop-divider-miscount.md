# Transistor divider counted one cycle short in the loop

The base run of the whole transistor deck at tt failed its count check: in
its first 13 periods after the enable the divider counted 11 14 13 10 15 10
13 14 9 16 9 14 13 where the modulator commanded 11 14 14 10 16 10 14 14 10
16 10 14 14, one ring cycle short in every other period, and the loop then
held the ring at 3.125 GHz, 2.3% below the 3.2 GHz target (loop bench
development run at tt, base run from the settling run's state, 83 ns). The
output buffer's periods stayed within 303 to 324 ps, so no ring edge was lost
before the divider.

Cause: inside the divider, not in the drive of its controls. In the second
short period the ratio word held 14 for the whole period and the one before
also counted 14 with the same word. The errors come only where the
modulator's sequence leaves its opening pattern (13, 13, 13, 11, 14), with
ratios of 9 to 16 and the range-extension bits changing, which the first
loop never reached. It looks like a cell's held state (design review,
DR-5), which directed ratio steps on the divider alone would show.

Fix: none in the loop bench, which fails on such a count, as it must, and
names the period. The first cell's schematic (div23_tspc) was changed
outside the loop bench while these runs went on. With that netlist the same
tt start (cycle 188 of the modulator) and the ss and ff starts (cycles 191
and 182) counted every period as commanded (loop bench development runs at
tt, ss and ff).
