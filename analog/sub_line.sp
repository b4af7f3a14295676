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
* 16 fF into a 40-fin gate at the pair's common mode, as a sub-cell input, source and drain at vss
Cdummy_couple6 rp6 dummy_gate6 {16f*cscale}
Cdummy_couple14 rp14 dummy_gate14 {16f*cscale}
Rdummy_sense6 rp6 dummy_common0 {100k*rscale}
Rdummy_sense14 rp14 dummy_common0 {100k*rscale}
Cdummy_common0 dummy_common0 vss {1f*cscale}
Rdummy_bias6 dummy_common0 dummy_gate6 {50k*rscale}
Rdummy_bias14 dummy_common0 dummy_gate14 {50k*rscale}
Ndummy6 vss dummy_gate6 vss vss nmos_slvt l=20n nfin=40
Ndummy14 vss dummy_gate14 vss vss nmos_slvt l=20n nfin=40

Cdummy_couple8 rp8 dummy_gate8 {16f*cscale}
Cdummy_couple0 rp0 dummy_gate0 {16f*cscale}
Rdummy_sense8 rp8 dummy_common1 {100k*rscale}
Rdummy_sense0 rp0 dummy_common1 {100k*rscale}
Cdummy_common1 dummy_common1 vss {1f*cscale}
Rdummy_bias8 dummy_common1 dummy_gate8 {50k*rscale}
Rdummy_bias0 dummy_common1 dummy_gate0 {50k*rscale}
Ndummy8 vss dummy_gate8 vss vss nmos_slvt l=20n nfin=40
Ndummy0 vss dummy_gate0 vss vss nmos_slvt l=20n nfin=40

Cdummy_couple10 rp10 dummy_gate10 {16f*cscale}
Cdummy_couple2 rp2 dummy_gate2 {16f*cscale}
Rdummy_sense10 rp10 dummy_common2 {100k*rscale}
Rdummy_sense2 rp2 dummy_common2 {100k*rscale}
Cdummy_common2 dummy_common2 vss {1f*cscale}
Rdummy_bias10 dummy_common2 dummy_gate10 {50k*rscale}
Rdummy_bias2 dummy_common2 dummy_gate2 {50k*rscale}
Ndummy10 vss dummy_gate10 vss vss nmos_slvt l=20n nfin=40
Ndummy2 vss dummy_gate2 vss vss nmos_slvt l=20n nfin=40

Cdummy_couple12 rp12 dummy_gate12 {16f*cscale}
Cdummy_couple4 rp4 dummy_gate4 {16f*cscale}
Rdummy_sense12 rp12 dummy_common3 {100k*rscale}
Rdummy_sense4 rp4 dummy_common3 {100k*rscale}
Cdummy_common3 dummy_common3 vss {1f*cscale}
Rdummy_bias12 dummy_common3 dummy_gate12 {50k*rscale}
Rdummy_bias4 dummy_common3 dummy_gate4 {50k*rscale}
Ndummy12 vss dummy_gate12 vss vss nmos_slvt l=20n nfin=40
Ndummy4 vss dummy_gate4 vss vss nmos_slvt l=20n nfin=40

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
Cdummy_gate6 dummy_gate6 vss {0.15f*cscale}
Cdummy_gate14 dummy_gate14 vss {0.15f*cscale}
Cdummy_common_wire0 dummy_common0 vss {0.15f*cscale}
Cdummy_gate8 dummy_gate8 vss {0.15f*cscale}
Cdummy_gate0 dummy_gate0 vss {0.15f*cscale}
Cdummy_common_wire1 dummy_common1 vss {0.15f*cscale}
Cdummy_gate10 dummy_gate10 vss {0.15f*cscale}
Cdummy_gate2 dummy_gate2 vss {0.15f*cscale}
Cdummy_common_wire2 dummy_common2 vss {0.15f*cscale}
Cdummy_gate12 dummy_gate12 vss {0.15f*cscale}
Cdummy_gate4 dummy_gate4 vss {0.15f*cscale}
Cdummy_common_wire3 dummy_common3 vss {0.15f*cscale}
.ends sub_line
