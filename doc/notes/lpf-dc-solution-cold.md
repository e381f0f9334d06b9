# Filter leaf had no true operating point cold

The first filter leaf had no DC path to vc, vx and vctrl with force_en low,
so its operating point was set by device leakage and gmin. Alone at ff,
-40 C it put all three at 0.148 V, below the control range (0.192 V at tt,
0.314 V at ss; scratch .op runs of the leaf with vforce at 0.35 V). The
first rebuild with the level buffer then found no operating point at all at
ff, -40 C with force_en low ("timestep too small", NaN on every node).

Cause: nodes held only by off devices. At -40 C an off fin leaks a few pA,
near gmin, so such a node has no defined DC value. In the rebuild these
were the buffer's tail, mirror and output nodes.

Fix: with force_en high the buffer now drives vx, so the operating point
is the state that the leaf holds. With force_en low every node of the
buffer is clamped to a rail. vc, vx and vctrl keep no DC path with force_en
low, as in any charge-pump filter, so a run must start with the force
switch closed (as calibration and the loop's preset do) or set them by .ic.
The filter leaf alone with the bias leaf (`benches/forced.py --leaf` with
the ff header, -40 C) now converges in every case. From the operating point
vx moved at most 3.8 uV in 200 ns, and with force_en low the leaf draws
39 nA of leakage.
