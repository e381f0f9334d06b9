* leaf port lists for the loop bench tests, bodies left out
.subckt bias ref en icp ilim iring vmid vlo vhi vdd vss
.ends
.subckt pfd ref fdiv en up upb dn dnb vdd vss
.ends
.subckt pump up upb dn dnb aux_en cal trim0 trim1 trim2 ibias vc vx vdd vss
.ends
.subckt lpf vc vx vctrl force_en sel0 sel1 vhi vmid vlo vtest ibias vdd vss
.ends
.subckt ring vctrl band0 band1 band2 ilim iring outp outn vdd vss
.ends
.subckt outbuf inp inn en clk_out vdd vss
.ends
.subckt divider fin fdiv r0 r1 r2 r3 e3 e4 vdd vss
.ends divider
