# Ring drift over temperature and supply, and the band spacing

## The first cut

The first cut's ring drifted 17 to 38% at fixed band and vctrl between its
slowest extreme (-40 C, 0.665 V) and its fastest (125 C, 0.735 V), not the
9 to 11% measured between 125 C at 0.665 V and -40 C at 0.735 V, because
temperature and supply pushed it in opposite directions there and partly
cancelled. The table splits the change of band 3 at vctrl 0.35 V into its
causes. The ring was fed by the bias leaf on its orbit and loaded by the
output buffer and the divider's first cell, with ammeters in series with the
VIC's diode (isum) and the head device. Scratch decks, schematic, not kept.

| Cause (band 3, 0.35 V) | -40 to 125 C at 0.735 V, tt / ss / ff | 0.735 to 0.665 V at -40 C, tt / ss / ff |
|---|---|---|
| Frequency, total | +15.5 / +11.8 / +18.1% | -7.9 / -8.0 / -7.8% |
| isum (offset and VIC) | +16.3 / +13.7 / +18.2% | -8.6 / -9.1 / -8.3% |
| iring from the bias leaf | +0.2 / -0.3 / +0.8% | -9.8 / -9.9 / -9.7% |
| Head over isum (mirror, output resistance) | +3.8 / +3.5 / +3.9% | -1.8 / -1.7 / -2.0% |
| Ring frequency over head current | -4.3 / -5.1 / -3.8% | +2.6 / +2.9 / +2.6% |

The temperature part came from the VIC's threshold. Its current rose by
2.3 uA at tt, 77 mV of gate-source voltage across the 32.5 kOhm
degeneration resistor. The supply part came from the offset, half of iring,
because the bias leaf's reference follows V_mid and so the supply. The head
mirror and the ring's own delay at fixed current moved by a few percent each,
in opposite directions.

## The fix

The offset from iring is gone. A stack of two diode-connected devices, fed
from iring, drives a follower (Ncomp) into Rcomp, so the offset is about one
gate-source voltage over Rcomp. It falls as the part heats, at the rate that
the VIC's current rises, and it does not follow the supply. Rsupply, from vdd
to the follower's source, takes back offset as vdd rises and cancels the
supply part that remains, the head mirror's included. No amplifier was
added, so the control path has no new pole.

The price is the passive spread. Every current of the ring now rests on a
resistor, while the load is capacitors, so the frequency follows 1/(R C),
and the slow and fast corners lie further apart than in the first cut. The
bands cover that with a wider spacing.

## Band spacing

A thermometer bank replaces the binary one. Seven capacitors on each of the
nodes p0, n0, p2 and n2 are switched to vss by NMOS switches, driven by a
decoder of seven gates on vdd inside the leaf, so band b holds steps b + 1 to
7 (12.9, 11.0, 9.3, 7.9, 6.7, 5.7 and 4.8 fF). The steps were sized from the
ring bench's tt curves for 1.18 between bands, which the range ends need
with the wider passive spread. The ring bench measured steps of 1.18 to 1.19
at tt, 1.16 to 1.18 at ff and 1.18 to 1.20 at ss, and least overlaps of
20.9, 24.8 and 15.4%.

## Drift after the fix

The drift bench calibrates as the logic does at each of the four extremes,
for every 5 MHz from 2.0 to 4.0 GHz, and moves the part to the other three.
Largest drift is the spread of one band's frequency at one vctrl over the
four extremes. The first cut's figures are the scratch runs above, band 3
at 0.2, 0.35 and 0.5 V, between -40 C at 0.665 V and 125 C at 0.735 V.

| Process | First cut | Drift bench, largest drift | Least room at calibration | room_pct |
|---|---|---|---|---|
| tt | 19.6 to 32.4% | 6.25% (band 7, 0.5 V) | 6.63% | 1.38% |
| ss | 17.4 to 26.0% | 6.27% (band 7, 0.5 V) | 5.10% | -1.19%, missed |
| ff | 20.0 to 38.0% | 8.44% (band 7, 0.5 V) | 5.78% | 1.37% |

In every process the worst case is a target that calibration at -40 C and
0.735 V, where V_mid is highest, locks near 0.44 to 0.46 V, moved to 125 C
and 0.665 V, where the ring runs slowest near 0.5 V. room_pct is the room
left less 0.7% for the drift interpolated between the end bands. The upper
bands drift most, because the offset's temperature slope was set on band 3
(doc/notes/ring-band-drift.md), so ss misses by 1.2%.

Runs: drift bench at tt, ss and ff, schematic, in /tmp/ring_runs/f3 (not
kept), 3.5, 3.3 and 3.4 CPU minutes.
