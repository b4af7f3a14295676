.subckt phase_buffer in out vdd vss
* 5 fins up, 3 down: the rising edge clocks the sampler, so the pull-up gets the width and the
* input load of the falling side is cut
Nup out in vdd vdd pmos_slvt l=20n nfin=5
Ndown out in vss vss nmos_slvt l=20n nfin=3
Cout out vss {0.15f*cscale}
.ends phase_buffer
