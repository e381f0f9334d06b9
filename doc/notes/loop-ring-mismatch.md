# Ring 30% slow with seed 17's draws at ss

With every leaf of the whole deck carrying seed 17's threshold draws (the
highest net current at ss), the align run's ring ran at 2.24 GHz with vctrl
at 0.3686 V in band 6, where the ring table gives 3.2 GHz. The first divider
edge came at 7.0 ns, so the run had one divider edge and the bench stopped
(`signoff sim signoff/sinter_tile.toml loop --corner ss`).

Scratch runs of that align deck cut to 3 ns found the draws that do it:

| Leaves with seed 17's draws | Ring period |
|---|---|
| none | 320 ps |
| all but the ring | 313 to 319 ps |
| all but the bias leaf | 439 to 454 ps |

Cause: the ring leaf's own draws slow it by about 30% at ss. Its input
node iring sat at 0.346 V against 0.366 V without mismatch. The device at
fault inside the ring was not isolated. A 30% shift is about two bands, so
calibration could absorb it, but no bench covers the ring under mismatch.

Fix in the loop bench: a seed's draws go only into the leaves whose seeded
measurement the model carries, the pump bench's cells (bias, pfd and pump).
The ring, divider, output buffer and filter stay without mismatch, as in the
model's own tables, so the agreement row still compares like with like.
The ring's sensitivity to mismatch is still open and belongs to the ring.
