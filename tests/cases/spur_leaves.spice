* ring and pump leaves cut down for the spur bench's netlist reading
.subckt ring vctrl band0 band1 band2 ilim iring outp outn vdd vss
Niring iring iring vss vss nmos_lvt nfin=4 l=40n
Noffset isum iring vss vss nmos_lvt nfin=2 l=40n
Nilim ilim ilim vss vss nmos_lvt nfin=8 l=40n
Nclamp vclamp ilim vss vss nmos_lvt nfin=5 l=40n
Nvic isum vctrl vdeg vss nmos_lvt nfin=64
+ l=40n
Npsum isum isum vdd vdd pmos_lvt nfin=32 l=40n
Rdeg vdeg vclamp r={ 32.5k * rscale }
Nring0p_up p0 n3 vring vdd pmos_lvt nfin=20 l=20n
Cwire_isum isum vss {cwire}
.ends
.subckt pump up upb dn dnb aux_en cal trim0 trim1 trim2 ibias vc vx vdd vss
NREF ibias ibias vss vss nmos_lvt nfin=1 l=5120n m=1000
NMP msrc vbp vdd vdd pmos_lvt nfin=1 l=1280n m=2000
.ends
