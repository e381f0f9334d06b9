.subckt bad a y vdd vss
N1 y a vss vss nmos_lvt nfin=2 l=20n
B1 y vss v=v(a)
.ends
