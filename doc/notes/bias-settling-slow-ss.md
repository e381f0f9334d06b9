# Bias leaf settles in 1.6 us at ss

The forced-level bench started its decks from the bias leaf's state after
600 ns alone, as the loop bench does. At ss icp was still moving by 1 mV
over the last ten reference periods, and vx in the forced runs drifted with
it (forced-level bench, ss, before the fix).

Cause: the bias leaf's switched-capacitor loop slews from its operating
point. Its node a rises about 10 mV every 40 ns at ss and holds still only
after about 1.6 us (scratch 3 us run of the bias leaf alone at ss). At tt
and ff it holds still within 600 ns.

Fix in the bench: the bias leaf runs alone in chunks of 600 ns, at most
four, until icp moves less than 10 uV over ten periods, with the pump's
input diode as the load on icp. At ss three chunks are needed. Other benches
that start the bias leaf from 600 ns alone will see the same drift at ss.
