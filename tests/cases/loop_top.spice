* sinter-tile analog top with the new port list, for the loop bench tests

.subckt sinter_tile ref clk_out fdiv r0 r1 r2 r3 e3 e4 aux_en cal trim0 trim1 trim2
+ band0 band1 band2 pfd_en force_en sel0 sel1 vtest bias_en out_en vdd vss

* bias and search levels
xbias ref bias_en icp ilim iring vmid vlo vhi vdd vss bias

* phase detector and pumps
xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb aux_en cal trim0 trim1 trim2 icp vc vx vdd vss pump

* loop filter with the level buffer on vx
xlpf vc vx vctrl force_en sel0 sel1 vhi vmid vlo vtest icp vdd vss lpf

* oscillator and output
xring vctrl band0 band1 band2 ilim iring outp outn vdd vss ring
xout outp outn out_en clk_out vdd vss outbuf

* feedback divider
xdiv outp fdiv r0 r1 r2 r3 e3 e4 vdd vss divider

.ends
