.subckt phase_buffer in out vdd vss
* 4 fins: drives the 1 fF sampler clock pin with about 0.2 ps of mismatch skew
Nup out in vdd vdd pmos_slvt l=20n nfin=4
Ndown out in vss vss nmos_slvt l=20n nfin=4
Cout out vss {0.15f*cscale}
.ends phase_buffer
