.subckt phase_gate in en out vdd vss

* the enable is retimed on the falling edge of in, so held only moves while in is low. a latch
* that merely closes as in rises can catch the enable part way and leave held between the rails
* for the whole high phase, which gives a runt at the output.

* clocks of the flop
* 1 fin: the phase sees only this inverter and the slave's pmos besides the nand, as before
Ninvert_up in_bar in vdd vdd pmos_slvt l=20n nfin=1
Ninvert_down in_bar in vss vss nmos_slvt l=20n nfin=1
* 1 fin: the flop's timing needs no speed from these
Nlate_up in_late in_bar vdd vdd pmos_slvt l=20n nfin=1
Nlate_down in_late in_bar vss vss nmos_slvt l=20n nfin=1
Nlate_bar_up in_late_bar in_late vdd vdd pmos_slvt l=20n nfin=1
Nlate_bar_down in_late_bar in_late vss vss nmos_slvt l=20n nfin=1

* master, open while in is high, on the late clocks
* 1 fin: loads the code driver with no more than the single pass gate did
Nmaster_n en in_late sampled vss nmos_slvt l=20n nfin=1
Nmaster_p en in_late_bar sampled vdd pmos_slvt l=20n nfin=1
Nforward_up sampled_bar sampled vdd vdd pmos_slvt l=20n nfin=1
Nforward_down sampled_bar sampled vss vss nmos_slvt l=20n nfin=1

* master keeper, on while in is low and off before the master opens
* 1 fin: regenerates a caught edge in a few ps, well inside the low phase
Nkeep_up keep_up sampled_bar vdd vdd pmos_slvt l=20n nfin=1
Nkeep_up_clock sampled in_late keep_up vdd pmos_slvt l=20n nfin=1
Nkeep_down_clock sampled in_bar keep_down vss nmos_slvt l=20n nfin=1
Nkeep_down keep_down sampled_bar vss vss nmos_slvt l=20n nfin=1

* slave, open while in is low, closed by in itself and by in_bar
* 1 fin: its node drives one inverter and is refreshed every cycle
Nslave_n sampled_bar in_bar retimed_bar vss nmos_slvt l=20n nfin=1
Nslave_p sampled_bar in retimed_bar vdd pmos_slvt l=20n nfin=1
* 1 fin: held settles within the low phase and then stays at a rail
Nhold_up held retimed_bar vdd vdd pmos_slvt l=20n nfin=1
Nhold_down held retimed_bar vss vss nmos_slvt l=20n nfin=1

* nand
* 3 fins: fast edge into the buffer keeps this stage under 0.25 ps of mismatch skew
Nnand_up_in out in vdd vdd pmos_slvt l=20n nfin=3
Nnand_up_en out held vdd vdd pmos_slvt l=20n nfin=3
Nnand_down_in out in stack vss nmos_slvt l=20n nfin=3
Nnand_down_en stack held vss vss nmos_slvt l=20n nfin=3

Cin_bar in_bar vss {0.15f*cscale}
Cin_late in_late vss {0.15f*cscale}
Cin_late_bar in_late_bar vss {0.15f*cscale}
Csampled sampled vss {0.15f*cscale}
Csampled_bar sampled_bar vss {0.15f*cscale}
Ckeep_up keep_up vss {0.15f*cscale}
Ckeep_down keep_down vss {0.15f*cscale}
Cretimed_bar retimed_bar vss {0.15f*cscale}
Cheld held vss {0.15f*cscale}
Cstack stack vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
.ends phase_gate
