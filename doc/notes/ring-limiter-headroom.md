# Ring limiter set by headroom, not by ilim

The top frequency with vctrl at vdd did not follow the ilim bias current in
scratch runs on the ring leaf at tt.

Cause: the converter's summing node sat at 0.38 V, so the converter ran out
of headroom before the clamp device took the current, and the limit followed
the supply and the device corners instead of ilim.

Fix: the summing device was widened to 32 fins, which holds the node near
0.44 V, and the clamp device (5 fins, 12.5 uA from ilim) now sets the limit.
With ilim at 16, 20 and 24 uA the top band's rise above f(0.5 V) measured
6.9, 10.8 and 14.1%, and f(vdd)/f(0.5 V) is 1.11 to 1.12 at tt.
