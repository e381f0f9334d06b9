# Jitter over its limit: the ring's control path

The model bench's jitter estimate at 3.2 GHz misses the 12 ps row at every
corner: 17.99 ps at tt, 15.53 at ss and 19.27 at ff (`signoff sim
signoff/sinter_tile.toml model --corner X`, schematic sensitivities and
device noise through the model's loop). The ring's control path gives
17.1, 14.6 and 18.1 ps of it, the ring stages 4.4, 4.8 and 4.3 ps and the
modulator 3.1, 2.0 and 4.8 ps.

Cause: the head mirror copies the VIC and offset currents 14 times (Nhead,
448 fins, over Npsum, 32 fins) into the ring, whose frequency follows its
current (K_I of 10.7 MHz/uA at tt). Referred to vctrl the path gives 1.7
uV/rtHz at 1 kHz (flicker of Noffset and Niring, 90%) and 133 nV/rtHz at
10 MHz (white noise of Npsum 38%, the bias leaf's iring mirror 17%), so
L = -68 dBc/Hz at 1 MHz free-running, where the sinter-tile architecture
(Budgets) planned -88 dBc/Hz for the whole ring. Above the 4 MHz loop
bandwidth nothing suppresses it.

Fix: not made in this change, because it belongs to the ring leaf's
redesign. The estimate points at a lower head ratio, larger offset and
mirror devices, or an RC low-pass on the head's gate well above the loop
bandwidth. The bench's log names the control path's largest devices at 1
kHz and 10 MHz, so one model bench run checks a redesign.

## With the drift-compensated ring

The ring leaf's control path was rebuilt for its drift (the offset is now a
gate-source voltage over a resistor, and the head mirror copies 19.5
times). The CI run of commit 5d6fb89 gives jitter_ps = 13.44, 14.80 and
13.45 ps at tt, ss and ff (estimate), still over 12 ps. At tt the control
path gives 12.2 ps of the 13.2, with 783 nV/rtHz at 1 kHz and 94.8 nV/rtHz
at 10 MHz referred to vctrl, Npsum 59%, Rcomp 12% and Rdeg 5% of it at
10 MHz; the ring stages give 3.7 ps and the modulator 3.0 ps (scratch model
bench run on the same ring). The next cut is the same as above: more
current in Npsum's branch with a lower head ratio, or Npsum longer and in
stronger inversion. An RC filter on the head's gate barely helps, because
the integral is set near the loop bandwidth.
