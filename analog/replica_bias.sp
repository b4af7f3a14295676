.subckt replica_bias ctl vbn vbp vdd vss

* dac current to vbp
* 11 and 17 fins: at its low level a delay cell load copies this pair at 2.14 times, the
* second one degenerated like the control devices
Nmirror_diode ctl ctl vdd vdd pmos_slvt l=20n nfin=11
Nmirror_control ctl ctl mirror_control vdd pmos_slvt l=20n nfin=17
Rmirror_control vdd mirror_control {1271*rscale}
* 1 kohm and 25 fF: with the load gates on vbp, a fine-code step reaches vbp within 0.3 ns
Rfilter ctl vbp {1k*rscale}
Cvbp vbp vss {25f*cscale}

* replica half cell, one sixth of a delay cell
* 4 and 6 fins: one sixth of a load, with six times its degeneration
Nrep_diode replica replica vdd vdd pmos_slvt l=20n nfin=4
Nrep_control replica vbp rep_control vdd pmos_slvt l=20n nfin=6
Rrep_control vdd rep_control {3600*rscale}
* 13 fins: one sixth of the pair, held fully on
Nrep_input replica vdd rep_tail vss nmos_slvt l=20n nfin=13
* 14 fins: one sixth of a tail
Nrep_tail rep_tail vbn rep_source vss nmos_slvt l=20n nfin=14
Rrep_tail rep_source vss {1200*rscale}

* amplifier holding replica at vbp
* 4 fins: gain near 15 with the inputs at 0.4 V
Namp_in amp_mirror replica amp_tail vss nmos_slvt l=20n nfin=4
Namp_ref vbn vbp amp_tail vss nmos_slvt l=20n nfin=4
* 2 fins: keeps the amplifier ahead of vbn at ss
Namp_tail amp_tail vdd vss vss nmos_rvt l=20n nfin=2
* 4 fins: mirror load
Namp_mirror amp_mirror amp_mirror vdd vdd pmos_slvt l=20n nfin=4
Namp_out vbn amp_mirror vdd vdd pmos_slvt l=20n nfin=4
* dominant pole on vbn
* 25 fF: vbn follows a fine-code step within about 1 ns at ss without ringing
Cvbn vbn vss {25f*cscale}

Cctl ctl vss {0.15f*cscale}
Cvbp_wire vbp vss {0.15f*cscale}
Cvbn_wire vbn vss {0.15f*cscale}
Cmirror_control mirror_control vss {0.15f*cscale}
Crep replica vss {0.15f*cscale}
Crep_control rep_control vss {0.15f*cscale}
Creptail rep_tail vss {0.15f*cscale}
Crep_source rep_source vss {0.15f*cscale}
Campmirror amp_mirror vss {0.15f*cscale}
Camptail amp_tail vss {0.15f*cscale}
.ends replica_bias
