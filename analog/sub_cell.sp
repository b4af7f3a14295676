.subckt sub_cell inp inn outp outn vbn vbp b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 vdd vss

* The sub delay is split over two stages of about 34 degrees each. One stage at 67 degrees
* sat near its 90 degree limit, so the trim moved the delay by a third of its share of the
* load and the output swung about half of a ring node.

* first stage
* 40 fins: the same input load on every ring node as before
Nleft_a mid_n inp tail_a vss nmos_slvt l=20n nfin=40
Nright_a mid_p inn tail_a vss nmos_slvt l=20n nfin=40
* loads and tail at 7/12 of a ring cell, so the clamped swing stays that of the ring
Ndiode_an mid_n mid_n vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_an mid_n vbp control_an vdd pmos_slvt l=20n nfin=21
Ndiode_ap mid_p mid_p vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_ap mid_p vbp control_ap vdd pmos_slvt l=20n nfin=21
Ntail_a tail_a vbn source_a vss nmos_slvt l=20n nfin=49
Rcontrol_an vdd control_an {1029*rscale}
Rcontrol_ap vdd control_ap {1029*rscale}
Rtail_a source_a vss {342.9*rscale}

* second stage
* 24 fins: the current density of a ring pair
Nleft_b outn mid_p tail_b vss nmos_slvt l=20n nfin=24
Nright_b outp mid_n tail_b vss nmos_slvt l=20n nfin=24
Ndiode_bn outn outn vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_bn outn vbp control_bn vdd pmos_slvt l=20n nfin=21
Ndiode_bp outp outp vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_bp outp vbp control_bp vdd pmos_slvt l=20n nfin=21
Ntail_b tail_b vbn source_b vss nmos_slvt l=20n nfin=49
Rcontrol_bn vdd control_bn {1029*rscale}
Rcontrol_bp vdd control_bp {1029*rscale}
Rtail_b source_b vss {342.9*rscale}

* band and trim loads on both stages
Xband_a mid_p mid_n b0 b1 b2 b3 vdd vss sub_band_bank
Xband_b outp outn b0 b1 b2 b3 vdd vss sub_band_bank
Xtrim_a mid_p mid_n t0 t1 t2 t3 t4 t5 vdd vss trim_bank
Xtrim_b outp outn t0 t1 t2 t3 t4 t5 vdd vss trim_bank

* fixed load
* 7.7 and 4.7 fF: 3T/16 near trim code 30 on band 3 at tt, with the two stages near equal
Cfixed_ap mid_p vss {7.7f*cscale}
Cfixed_an mid_n vss {7.7f*cscale}
Cfixed_bp outp vss {4.7f*cscale}
Cfixed_bn outn vss {4.7f*cscale}

Cmid_p mid_p vss {0.15f*cscale}
Cmid_n mid_n vss {0.15f*cscale}
Ctail_a tail_a vss {0.15f*cscale}
Ctail_b tail_b vss {0.15f*cscale}
Coutp outp vss {0.15f*cscale}
Coutn outn vss {0.15f*cscale}
Ccontrol_an control_an vss {0.15f*cscale}
Ccontrol_ap control_ap vss {0.15f*cscale}
Ccontrol_bn control_bn vss {0.15f*cscale}
Ccontrol_bp control_bp vss {0.15f*cscale}
Csource_a source_a vss {0.15f*cscale}
Csource_b source_b vss {0.15f*cscale}
.ends sub_cell
