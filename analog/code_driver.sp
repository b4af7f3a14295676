.subckt code_driver in out vdd vss
* 8 and 6 fins: a band bit drives the switches of 12 banks, about 12 fF, in under 20 ps
Npull_up out in vdd vdd pmos_lvt l=20n nfin=8
Npull_down out in vss vss nmos_lvt l=20n nfin=6
Cout out vss {0.15f*cscale}
.ends code_driver
