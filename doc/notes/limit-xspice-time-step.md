# Limit bench decks stopped with a time step too small

The limit bench's decks hold d_cosim players (the band player in the ring
run, the ratio player in the divider runs). With looser settings they
stopped with "Timestep too small ... cause unrecorded", or with trouble on
the input of the kit buffer that drives the divider's clock. All runs below
are scratch runs at tt.

| Deck | Setting (gear, chgtol 1e-16) | Result |
|---|---|---|
| ring run, 22 ns | reltol 2e-3, xtrtol 20, 5 ps largest step | stopped at 3.38 ns, the first band switch |
| ring run | reltol 1e-3 to 2e-3, xtrtol 20, 5 to 10 ps | four of six stopped, at 0.06 to 12.4 ns |
| divider run, 9.2 GHz | reltol 1e-3 or 2e-3 with xtrtol 7 to 20, or chgtol 1e-15 | thirteen of fourteen stopped, at 0.02 to 8.9 ns; the one that ran saved 15% |
| divider with fixed ratio bits, no player | reltol 1e-3 or 2e-3, trtol 20 | ten of twelve stopped, on the clock buffer's input or on fin |
| divider run, 9.2 GHz | default reltol, xtrtol 7 | ran, 0.7 CPU seconds an input cycle |

Cause: not isolated. The stops come near d_cosim output events and near fast
edges on a kit buffer's input, as in the note "Loop decks stopped with a time
step too small".

Fix: both decks use the loop bench's transistor setting (gear, chgtol 1e-16,
vntol 1e-5, abstol 1e-10, default reltol) with xtrtol 7. That setting ran
the bench at tt, ss and ff and with the doubled wire load at each. It costs
two to three times the CPU time of the looser settings (see the note "Limit
bench takes too much CPU time").
