.subckt phase_gate in en out vdd vss

* clock complement
* 1 fin: only the latch pass gate hangs on it
Ninvert_up in_bar in vdd vdd pmos_slvt l=20n nfin=1
Ninvert_down in_bar in vss vss nmos_slvt l=20n nfin=1

* enable latch, open while in is low
* 1 fin: held only drives one nand input and is refreshed every cycle
Npass_n en in_bar held vss nmos_slvt l=20n nfin=1
Npass_p en in held vdd pmos_slvt l=20n nfin=1

* nand
* 3 fins: fast edge into the buffer keeps this stage under 0.25 ps of mismatch skew
Nnand_up_in out in vdd vdd pmos_slvt l=20n nfin=3
Nnand_up_en out held vdd vdd pmos_slvt l=20n nfin=3
Nnand_down_in out in stack vss nmos_slvt l=20n nfin=3
Nnand_down_en stack held vss vss nmos_slvt l=20n nfin=3

Cin_bar in_bar vss {0.15f*cscale}
Cheld held vss {0.15f*cscale}
Cstack stack vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
.ends phase_gate
