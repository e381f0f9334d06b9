# Operating points that went to NaN with the default solver

With the ring of the release the power bench stopped at ss and ff before
its transient began: gmin stepping, source stepping and the transient's
own operating point all failed, every node went to NaN, and ngspice named
"trouble with node ref", the bias leaf's reference input. (The power row
is set at tt alone, where the bench ran; ss and ff were trial runs.) A ring leaf with
the offset stack, Ncomp and Nhead drawn in 2-fin units (tried for
matching, see "Ring: wide control devices split into units for matching")
stopped the model bench at ff in the same way, at the operating point of
the noise deck of held point 1.

Cause: the default solver (SPARSE 1.3) on these decks, not the circuit.
The failed noise deck was run again by hand at vctrl values 0.1 mV apart:

| Deck | vctrl values tried | Failed, default solver | Failed, KLU |
|---|---|---|---|
| held point 1 at ff, 2-fin units | 8 from 0.4040 to 0.4060 V | 5 | 0 of 4 tried |
| held point 1 at ff, the ring of the release | 9 from 0.4040 to 0.4060 V | 1 | |
| both rings, bias leaf replaced by two ideal 20 uA sources | 4 on each | 0 | |

Which deck fails moves with any small change, so earlier notes took these
failures for marginal circuits (see "Whole deck with seed 17 found no
operating point at ss" and "Ring: wide control devices split into units for
matching"). The pivot settings of the default solver (pivrel 0.01 to 0.5,
pivtol 1e-10), gmin, rshunt, reltol, more gmin and source steps and
noopiter left the failing points failing.

Fix:
- The power bench's whole deck uses KLU, as the loop bench's and the pump
  bench's event decks already did. At tt it ran so (1.1828 mW). At ss and
  ff KLU did not save it: the deck with the bias leaf's orbit start (.ic on
  its g and a) still failed. Without those two .ic lines it solved at ff,
  and from that solution the full deck solved too, but its transient then
  stopped at 0.27 ns (time step too small, node ref). At ss the divider's
  TSPC cell alone found no operating point at 125 C with rshunt 1e10 (its
  nodes float at DC) and did with 1e8. The power bench is left as it is
  for ss and ff, where no row runs it.
- KLU breaks .noise, so each noise deck of the jitter budget first solves
  its operating point by KLU in a deck of its own (ring_noiseN_op, about
  0.01 CPU minutes), and the noise deck, still on the default solver,
  starts from that solution's node voltages as .nodeset lines. Started so,
  the default solver solved all eight points tried by hand (four vctrl
  values on each ring, four of which had failed without it).

Runs: hand runs of copies of the model bench's deck ring_noise1 at ff (not
kept), and `signoff sim signoff/sinter_tile.toml power --corner ff` (also
ss and tt) and `... model --corner ff` (also tt and ss) after the change.
