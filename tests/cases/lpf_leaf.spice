* filter leaf as the netlist step writes it, for the loop bench's filter reading
.subckt lpf vc vx vctrl force_en vforce vdd vss
R1 vc vx r={ 3k * rscale }
C1 vx vss c={ 16p * cscale }
C2 vc vss c={ 1.8p * cscale }
R2 vc vctrl r={ 4k * rscale }
C3 vctrl vss c={ 0.8p * cscale }
.ends
