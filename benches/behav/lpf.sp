* Third-order loop filter

.subckt behav_lpf vc vx vctrl
r1 vc vx {3k * rscale}
c1 vx 0 {16p * cscale}
c2 vc 0 {1.8p * cscale}
r2 vc vctrl {4k * rscale}
c3 vctrl 0 {0.8p * cscale}
.ends
