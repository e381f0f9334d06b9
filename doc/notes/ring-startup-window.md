# Ring bench: first window read before the ring settled

The ring bench failed at ss in band 0 with "outn does not follow outp" at
vctrl 0.2 V. The first window opened 0.5 ns after the start, while the ring's
period was still falling from 1030 to 880 ps, because the operating point is
solved with the ring's nodes held by .ic, so vring, isum and the offset's
stack start away from their running values. outp and outn then gave
frequencies more than 1% apart.

The start before the first window is now 1.0 ns, and each later window
waits 0.5 ns after a step of vctrl or band.

Run: ring bench at ss, schematic, in /tmp/ring_runs/r2_ss (not kept).
