.subckt pair a b out vdd vss
Nna out a mid vss nmos_lvt l=20n nfin=2
Nnb mid b vss vss nmos_lvt l=20n nfin=2
Xone out left vdd vss leaf
Xtwo out right vdd vss leaf
.ends pair

.subckt leaf in out vdd vss
Npup out in vdd vdd pmos_lvt l=20n nfin=1
Nndown out in vss vss nmos_lvt l=20n nfin=1
Cout out vss 0.1f
.ends leaf

.subckt broken a vdd vss
Xmissing a vdd vss nowhere
.ends broken
