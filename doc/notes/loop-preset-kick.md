# Preset through the test input set the level buffer ringing

The first settling runs through the filter's own level selector (sel = 11,
force_en high, test input through 1 kOhm) started the filter with .ic on
vc, vx and vctrl at the preset. vx then moved by 5 to 8 mV within 30 ns
while the force switch held it, and once the bench moved the test input to
cancel that apparent offset, vx swung by 90 to 130 mV (to 0.25 V at ss, to
0.51 V at ff) before the enable, so the runs started 2 to 5% off the target
and did not settle in 900 ns (loop bench development runs at tt, ss and ff).

Cause: the bench, not the buffer. The .ic on vx fought the buffer's own
operating point, and the buffer's transient from that kick was taken for its
offset.

Fix: the settling deck sets no .ic on the filter, so the operating point
puts vx where the buffer holds it. There the buffer held vx within 0.20 mV
(tt), 0.17 mV (ss) and 0.35 mV (ff) of the test input, and within 0.4 mV of
that over the 33 ns before the enable (short runs of the settling deck).
The test input is still moved by the operating point's offset.
