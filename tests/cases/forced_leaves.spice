* four small leaves for the forced-level bench's seed netlist
.subckt bias ref en icp ilim iring vmid vlo vhi vdd vss
NTL t vmid vss vss nmos_lvt nfin=1 l=160n
R1 top vhi r={ 43k * rscale }
.ends
.subckt pfd ref fdiv en up upb dn dnb vdd vss
Nup up ref vss vss nmos_lvt nfin=2 l=20n
Ndn dn fdiv vdd vdd pmos_lvt nfin=2 l=20n
.ends
.subckt pump up upb dn dnb aux_en cal trim0 trim1 trim2 ibias vc vx vdd vss
NREF ibias ibias vss vss nmos_lvt nfin=1 l=5120n m=1000
.ends
.subckt lpf vc vx vctrl force_en sel0 sel1 vhi vmid vlo vtest ibias vdd vss
R1 vc vx r={ 3k * rscale }
Nin_n1 pd1 vx tailn vss nmos_lvt nfin=1 l=160n m=1024
Nin_n2 pd2 level tailn vss nmos_lvt nfin=1 l=160n m=1024
.ends
