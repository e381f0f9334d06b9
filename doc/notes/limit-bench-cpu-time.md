# Limit bench takes too much CPU time

The limit bench must cost at most 0.8 CPU minutes a run, because CI runs it
nine times (three corners, three with the doubled wire load, three under a
planted fault). It costs about four times that.

| Part | tt | ss | ff |
|---|---|---|---|
| bias leaf onto its orbit | 0.07 | 0.08 | 0.05 |
| ring run (tops of 8 bands, 23 band switches) | 0.80 | 0.72 | 0.78 |
| divider run (184 input cycles at 1.6 times the top) | 2.34 | 2.16 | 2.40 |
| total | 3.24 | 2.99 | 3.25 |

CPU minutes from `signoff sim signoff/sinter_tile.toml limit --corner X`
(schematic). The runs with cwire = 0.3 fF cost 0.04 to 0.07 more.

The divider run is the largest part. It plays the directed steps (7 8 7 16
15 16 7) and three periods of the modulator at each of N = 8.1, 12.8 and
15.9, and costs about 0.75 CPU seconds an input cycle with the only setting
that ran it (see the note "Limit bench decks stopped with a time step too
small"). The ring run is bound by its 5 ps largest step over 16.5 to 28 ns,
so the ring run alone uses the whole budget.

Cuts made:

- The band switches run on the divider's first cell alone, dividing by 2,
  because the whole divider on the ring cost three times as much a
  simulated nanosecond (3.6 against 1.2 CPU seconds in scratch runs at tt).
  The first cell is the only cell that sees the ring, and every period of
  its output is counted in ring cycles.
- One divider run at 1.6 times the highest top. It counted every period at
  every corner, so no second run was needed and the divider's maximum is a
  lower bound.
- The ring run ends on the band player's done signal, not at a fixed time.

The bench therefore cannot meet 0.8 CPU minutes a run with this content.
The planted limiter fault cannot fail this row (see the note "A limiter slip
cannot fail the limit margin"), so its three runs buy nothing; the other six
runs cost about 19 CPU minutes.
