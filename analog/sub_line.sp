.subckt sub_line ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 ph1 ph3 ph5 ph7 ph9 ph11 ph13 ph15
+ rp0 rp2 rp4 rp6 rp8 rp10 rp12 rp14 vbn vbp b0 b1 b2 b3
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 vdd vss

* sub cells
Xsub0 ph0 ph8 ph3 ph11 vbn vbp b0 b1 b2 b3 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 vdd vss sub_cell
Xsub1 ph2 ph10 ph5 ph13 vbn vbp b0 b1 b2 b3 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 vdd vss sub_cell
Xsub2 ph4 ph12 ph7 ph15 vbn vbp b0 b1 b2 b3 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 vdd vss sub_cell
Xsub3 ph6 ph14 ph9 ph1 vbn vbp b0 b1 b2 b3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 vdd vss sub_cell

* replicas on the same trim bits
Xreplica0 ph3 ph11 rp6 rp14 vbn vbp b0 b1 b2 b3 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 vdd vss sub_cell
Xreplica1 ph5 ph13 rp8 rp0 vbn vbp b0 b1 b2 b3 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 vdd vss sub_cell
Xreplica2 ph7 ph15 rp10 rp2 vbn vbp b0 b1 b2 b3 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 vdd vss sub_cell
Xreplica3 ph9 ph1 rp12 rp4 vbn vbp b0 b1 b2 b3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 vdd vss sub_cell

* dummy next-cell input on every replica output
* 40 fins each, source and drain at vss: the gate of an input pair device in inversion
Ndummy0 vss rp6 vss vss nmos_slvt l=20n nfin=40
Ndummy8 vss rp14 vss vss nmos_slvt l=20n nfin=40
Ndummy1 vss rp8 vss vss nmos_slvt l=20n nfin=40
Ndummy9 vss rp0 vss vss nmos_slvt l=20n nfin=40
Ndummy2 vss rp10 vss vss nmos_slvt l=20n nfin=40
Ndummy10 vss rp2 vss vss nmos_slvt l=20n nfin=40
Ndummy3 vss rp12 vss vss nmos_slvt l=20n nfin=40
Ndummy11 vss rp4 vss vss nmos_slvt l=20n nfin=40

Cph1 ph1 vss {0.15f*cscale}
Cph3 ph3 vss {0.15f*cscale}
Cph5 ph5 vss {0.15f*cscale}
Cph7 ph7 vss {0.15f*cscale}
Cph9 ph9 vss {0.15f*cscale}
Cph11 ph11 vss {0.15f*cscale}
Cph13 ph13 vss {0.15f*cscale}
Cph15 ph15 vss {0.15f*cscale}
Crp0 rp0 vss {0.15f*cscale}
Crp2 rp2 vss {0.15f*cscale}
Crp4 rp4 vss {0.15f*cscale}
Crp6 rp6 vss {0.15f*cscale}
Crp8 rp8 vss {0.15f*cscale}
Crp10 rp10 vss {0.15f*cscale}
Crp12 rp12 vss {0.15f*cscale}
Crp14 rp14 vss {0.15f*cscale}
.ends sub_line
