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

## Attempts 2 and 3: more current in the control path

Every current noise of the control path reaches the ring through the head
mirror, so its share of the ring's current noise falls when the path carries
more current under a lower head ratio. The path was scaled as one: every
device of the offset branch, the VIC and the clamp got more fins or a larger
m, and Rcomp, Rsupply and Rdeg were divided by the same factor, so each node
of the path stays at its voltage and the ring's current at each vctrl is
unchanged.

Attempt 2 doubled the path and halved the head ratio (Npsum 64 fins under
the same head device, 9.75 times isum). The ring bench at tt read the first
cut's tuning table within 0.5%, and the model bench at tt gave jitter_ps =
10.86 ps, with the control path at 9.39 ps (585 nV/rtHz at 1 kHz and 69.9
nV/rtHz at 10 MHz referred to vctrl). The drift bench at ss still gave
room_pct = -1.09%. A first try that also halved the head device ran at 4.9
times isum and gave band_high of 3.78 GHz at tt.

Attempt 3 is the ring left in the leaf. It carries the change for ring_room
(see "Ring: higher bands drift more with temperature"), which takes offset
away. With the path at three times the first cut's current and 6.5 times
isum, every band sat about 7% low and 3.2 GHz fell into band 5 at 0.33 V at
tt, where the ring has less capacitance and runs on less current, so
jitter_ps rose to 11.51 ps at tt (10.58 at ss, 11.81 at ff). The path was
then made 10% stronger with a head device 10% larger (8 x 86 fins over 106
fins of Npsum, still 6.5 times isum), which put the bands back near the
first cut's and 3.2 GHz into band 4 at tt: 10.21, 10.51 and 10.62 ps at tt,
ss and ff. The wide devices were then split into units for matching
(see "Ring: wide control devices split into units for matching").

| Model bench, jitter_ps (estimate) | tt | ss | ff |
|---|---|---|---|
| First cut, 19.5 times isum | 13.44 | 14.80 | 13.45 |
| Attempt 2, twice the current | 10.86 | | |
| Attempt 3, three times the current, bands 7% low | 11.51 | 10.58 | 11.81 |
| Attempt 3, 3.3 times the current | 10.21 | 10.51 | 10.62 |
| Attempt 3, as left, split into units | 10.53 | 10.96 | 10.83 |

In the leaf as left the control path gives 9.36 ps at tt, with 340 nV/rtHz
at 1 kHz and 57.4 nV/rtHz at 10 MHz referred to vctrl. At 10 MHz Npsum
gives 43%, Rcomp 8% and the bias leaf's npr 7%, and at ff the bias leaf's
npa gives 24%. Their noise reaches the offset through the stack's current
and does not fall with the path's scale. The split raised the white part by
about 4% over the unsplit path (57.4 against 55.3 nV/rtHz at tt). The 9 ps
stretch row is still missed. A path at 4.4 times the first cut gave 9.56 ps
at tt, but the model bench's ring deck of band 1 at ff stopped with a time
step too small on the reference pad, so it was not kept. Operating points
that failed on the same node were later traced to the default solver (see
"Operating points that went to NaN with the default solver"). Whether this
failure was one of them was not checked; that path was not tried again,
and it would be the next attempt at the 9 ps stretch row.

Runs: model, ring and drift benches, schematic, `signoff sim` into
/tmp/ring19/runs (x2_*, r1_*, r2_*, r3_*) and /tmp/ring19/final2 (the leaf
as left), not kept.
