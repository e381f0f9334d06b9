* ring whose control input drives no transistor, and a pump with no input diode
.subckt ring vctrl band0 band1 band2 ilim iring outp outn vdd vss
Niring iring iring vss vss nmos_lvt nfin=4 l=40n
Rload vctrl vss r={ 10k * rscale }
.ends
.subckt pump up upb dn dnb aux_en cal trim0 trim1 trim2 ibias vc vx vdd vss
NMP msrc vbp vdd vdd pmos_lvt nfin=1 l=1280n m=2000
.ends
