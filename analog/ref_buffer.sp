.subckt ref_buffer in out vdd vss

* 1 fin: light load on the reference pin
Npin middle in vdd vdd pmos_lvt l=20n nfin=1
Nnin middle in vss vss nmos_lvt l=20n nfin=1
* 3 fins: fanout of three into the tdc start, the bridge and wire
Npout out middle vdd vdd pmos_lvt l=20n nfin=3
Nnout out middle vss vss nmos_lvt l=20n nfin=3

Cmiddle middle vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
.ends ref_buffer
