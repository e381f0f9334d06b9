# Ring: wide control devices split into units for matching

Once the ring bench ran its four mismatch seeds, the ring with the stronger
control path (see "Jitter over its limit: the ring's control path") missed
every band row at ff and band_high at tt and ss. Seed 2 took band 7 at
0.5 V from 5.896 to 3.468 GHz at tt and the least overlap at ff from 35.2
to 2.86%, and seed 4 took band 0 at 0.2 V at ff from 1.681 to 2.223 GHz.

The cause is the one found for the first cut's ring (see "Ring speed and
range under threshold mismatch"). A threshold draw falls by the square root
of m but not of the fins, and the path had grown by more fins on single
devices. Npsum (106 fins), Nvic (211), Nclamp (36) and Nilim (16) each took
a whole draw.

Every wide device of the control path is now an array of small units with
the same total width: Npsum 53 x 2 fins, Nvic 53 x 4, Nvic_hi and its stack
5 x 2 each, Nclamp 18 x 2 and Nilim 8 x 2. With these alone the ring bench
met every row (worst seed: band_low 1.934 GHz at ff, band_high 4.291 GHz at
ss, band_overlap 15.8% at ss), but band_low at ff kept only 3.3% of margin.

The offset's feed (Niring, Nstack_feed, Nstack_diode and Nstack_source) sets
the stack current, and each of its draws moves both of the stack's drops,
which the offset multiplies through Rcomp and Rsupply. The feed is now four
times as wide (Niring 8 x 2 fins, the others 12 x 2 each). A DC sweep at ff,
-40 C and 0.735 V then gave 5.9% of isum at 0.2 V for a one-sigma draw of
Niring, the largest of the path. The lower current density of the wider
feed raised isum by about 4.6% at 0.2 V, so Rcomp went from 5.09 to
5.3 kOhm to keep the bands where they were.

| Ring bench, worst of no mismatch and seeds 1 to 4 | tt | ss | ff |
|---|---|---|---|
| band_low (at most 2.0 GHz) | 1.340 GHz | 1.024 GHz | 1.893 GHz |
| band_high (at least 4.0 GHz) | 5.493 GHz | 4.338 GHz | 7.134 GHz |
| band_overlap (at least 5%) | 20.29% | 13.81% | 25.59% |

Seed 4 still raises band 0 at 0.2 V at ff by about 16%, about as much as
before the feed grew, so most of it comes from outside the offset's feed.
The bias leaf's iring, which sets the stack current, is the next suspect and
was not looked into.

Scratch runs of the ring bench's seed windows at ff with one group's draws
at a time (on a leaf with two units in Niring) showed that the feed mirror
sets band_low there: seed 4's draws in it alone raised band 0 at 0.2 V from
1.681 to 1.954 GHz, and with 8 units in Niring a draw of its own moved band
0 by 0.77% a mV.

The offset stack, Ncomp and Nhead, already arrays of 8-fin units (15, 43
and 86), were also tried as 2-fin units (60, 172 and 344), which gave a
draw to each smaller unit. The ring bench met every row with them as well
(band_low 1.3581, 1.0342 and 1.9258 GHz at tt, ss and ff, band_high 5.5208,
4.3560 and 7.2047 GHz, band_overlap 19.79, 13.38 and 25.12%), with less
margin on band_low at ff, and the model bench's noise deck of held point 1
at ff then found no operating point with the default solver (see
"Operating points that went to NaN with the default solver"). The 8-fin
units were kept.

## Operating points that do not converge

While the leaf was being settled, the power bench's whole deck and some
noise decks of the model bench found no operating point, and which deck
failed moved with small changes of the leaf. The cause was the default
solver, not the leaf (see "Operating points that went to NaN with the
default solver"), and both benches now solve those points by KLU.

Final check of the leaf as left: ring, drift, limit, spur and model benches
at tt, ss and ff met every row (`signoff sim` runs of 2026-12-21), the
figures of the table above to the last digit.

Runs: ring, model and power benches, schematic, `signoff sim` into
/tmp/ring19/final (before the split), /tmp/ring19/runs (r2m_*, r2m2_*,
trc_*), /tmp/ring19/final2 (the leaf as left) and /tmp/ring19/final3,
scratch decks in /tmp/ring19/pw and /tmp/ring19/conv, and the 2-fin trial
in a copy of the project, not kept.
