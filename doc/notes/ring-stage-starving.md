# Ring starved stage by stage did not starve

The first ring fed each of its four stages through its own starving device.
It ran near 10 GHz with a tuning span of only 1.08x over 0.2 to 0.5 V at tt
(scratch tuning runs on the ring leaf with ideal 20 uA bias currents).

Cause: each stage's local rail capacitance recharged between transitions, so
a transition drew its charge from that capacitance and not through the
starving device, whose current then set the frequency only weakly.

Fix: one header device feeds a single shared rail (vring) for all four
stages, so the header's current sets the ring's charge per cycle. The ring
bench (benches/ring.py) then measured spans of 1.35 to 1.38x in every band
at tt.
