* Multi-modulus divider

* The ratio bits must settle within one fin period, less about 40 ps at tt,
* after the fdiv rising edge, because every cell reads its p and ext on the
* next fin rising edge or a later one in the same output cycle. That edge
* also ends the fdiv pulse, and the first cell needs r0 to move only while
* fdiv is high, so that its modout device grounds the stack below a1.
* The TSPC cell has nodes that float at DC, so a deck holding this divider
* needs .options rshunt=1e10 to find its operating point.
.subckt divider fin fdiv r0 r1 r2 r3 e3 e4 vdd vss

* first cell, its mod output is fdiv
xcell1 fin f1 mod2 fdiv r0 vdd vss div23_tspc

* cell 2 is always in use
xcell2 f1 f2 mod3 mod2 r1 vdd vdd vss div23

* cells 3 and 4 join at ratios 8 and 16
xcell3 f2 f3 mod4 mod3 r2 e3 vdd vss div23
xcell4 f3 f4 vdd mod4 r3 e4 vdd vss div23

.ends divider
