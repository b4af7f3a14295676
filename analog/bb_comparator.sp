.subckt bb_comparator a b chop en q vdd vss

* chop select
* 1 fin: drives four transmission gate gates only
Npchop chopbar chop vdd vdd pmos_lvt l=20n nfin=1
Nnchop chopbar chop vss vss nmos_lvt l=20n nfin=1

* input swap
* 2 fins: equal on both sides so a and b see the same load in either chop state
Nndataa data chopbar a vss nmos_lvt l=20n nfin=2
Npdataa data chop a vdd pmos_lvt l=20n nfin=2
Nndatab data chop b vss nmos_lvt l=20n nfin=2
Npdatab data chopbar b vdd pmos_lvt l=20n nfin=2
Nnstrobeb strobe chopbar b vss nmos_lvt l=20n nfin=2
Npstrobeb strobe chop b vdd pmos_lvt l=20n nfin=2
Nnstrobea strobe chop a vss nmos_lvt l=20n nfin=2
Npstrobea strobe chopbar a vdd pmos_lvt l=20n nfin=2

* strobe gating
* 2 fins: the gate restores the strobe edge after the transmission gate
Npgatestrobe strobebar strobe vdd vdd pmos_lvt l=20n nfin=2
Npgateen strobebar en vdd vdd pmos_lvt l=20n nfin=2
Nngatestrobe strobebar strobe gatestack vss nmos_lvt l=20n nfin=4
Nngateen gatestack en vss vss nmos_lvt l=20n nfin=4
* 3 fins: sharp clock edge into the flop tail keeps the aperture short
Npclock clock strobebar vdd vdd pmos_lvt l=20n nfin=3
Nnclock clock strobebar vss vss nmos_lvt l=20n nfin=3

* mid-supply reference
* The data is compared with a divider rather than its own complement, because an
* inverter would add its delay and its mismatch to the sampled edge.
Rtop vdd middle {20k*rscale}
Rbottom middle vss {20k*rscale}
* 2 fF holds the reference against the kickback of the flop
Cmiddle middle vss {2f*cscale}

Xflop clock data middle q qbar vdd vss sa_flop

Cchopbar chopbar vss {0.15f*cscale}
Cdata data vss {0.15f*cscale}
Cstrobe strobe vss {0.15f*cscale}
Cstrobebar strobebar vss {0.15f*cscale}
Cgatestack gatestack vss {0.15f*cscale}
Cclock clock vss {0.15f*cscale}
.ends bb_comparator
