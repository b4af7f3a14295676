.subckt sub_cell inp inn outp outn vbn vbp b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 vdd vss

* The sub delay is split over two stages of about 34 degrees each. One stage at 67 degrees
* sat near its 90 degree limit, so the trim moved the delay by a third of its share of the
* load and the output swung about half of a ring node.

* Both stages are AC-coupled and each input pair is biased from the mean of its own opposite
* output. The cell then switches where each input node crosses its own mean, as the clock
* converters do, and each stage cancels part of its own pair and load offset. A DC-coupled
* input switched at the differential crossing instead, and an offset moved the two outputs
* in opposite directions, where one trim code cannot follow.

* input coupling
* 16 fF: about 0.9 of the ring swing reaches the gates
Ccouple_p inp gate_p {16f*cscale}
Ccouple_n inn gate_n {16f*cscale}

* first stage bias
* 50 kohm, 2 fF and 50 kohm: one 40 kohm resistor fed back enough of the output to cut
* the delay by about 8 ps
Rfilter_p mid_n filter_p {50k*rscale}
Cfilter_p filter_p vss {2f*cscale}
Rbias_p filter_p gate_p {50k*rscale}
Rfilter_n mid_p filter_n {50k*rscale}
Cfilter_n filter_n vss {2f*cscale}
Rbias_n filter_n gate_n {50k*rscale}

* first stage
* 40 fins: the same input load on every ring node as before
Nleft_a mid_n gate_p tail_a vss nmos_slvt l=20n nfin=40
Nright_a mid_p gate_n tail_a vss nmos_slvt l=20n nfin=40
* loads and tail at 7/12 of a ring cell, so the clamped swing stays that of the ring
Ndiode_an mid_n mid_n vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_an mid_n vbp vdd vdd pmos_slvt l=20n nfin=21
Ndiode_ap mid_p mid_p vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_ap mid_p vbp vdd vdd pmos_slvt l=20n nfin=21
Ntail_a tail_a vbn vss vss nmos_slvt l=20n nfin=28

* stage coupling
* 12 fF: about 0.9 of the first stage swing reaches the second pair
Ccouple_mid_p mid_p inner_p {12f*cscale}
Ccouple_mid_n mid_n inner_n {12f*cscale}

* second stage bias
Rinner_filter_p outn inner_filter_p {50k*rscale}
Cinner_filter_p inner_filter_p vss {2f*cscale}
Rinner_p inner_filter_p inner_p {50k*rscale}
Rinner_filter_n outp inner_filter_n {50k*rscale}
Cinner_filter_n inner_filter_n vss {2f*cscale}
Rinner_n inner_filter_n inner_n {50k*rscale}

* second stage
* 24 fins: the current density of a ring pair
Nleft_b outn inner_p tail_b vss nmos_slvt l=20n nfin=24
Nright_b outp inner_n tail_b vss nmos_slvt l=20n nfin=24
Ndiode_bn outn outn vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_bn outn vbp vdd vdd pmos_slvt l=20n nfin=21
Ndiode_bp outp outp vdd vdd pmos_slvt l=20n nfin=14
Ncontrol_bp outp vbp vdd vdd pmos_slvt l=20n nfin=21
Ntail_b tail_b vbn vss vss nmos_slvt l=20n nfin=28

* band and trim loads on both stages
Xband_a mid_p mid_n b0 b1 b2 b3 vdd vss sub_band_bank
Xband_b outp outn b0 b1 b2 b3 vdd vss sub_band_bank
Xtrim_a mid_p mid_n t0 t1 t2 t3 t4 t5 vdd vss trim_bank
Xtrim_b outp outn t0 t1 t2 t3 t4 t5 vdd vss trim_bank

* fixed load
* 10 and 6.1 fF: 3T/16 near trim code 30 on band 3 at tt, with the two stages near equal
Cfixed_ap mid_p vss {10f*cscale}
Cfixed_an mid_n vss {10f*cscale}
Cfixed_bp outp vss {6.1f*cscale}
Cfixed_bn outn vss {6.1f*cscale}

Cgate_p gate_p vss {0.15f*cscale}
Cgate_n gate_n vss {0.15f*cscale}
Cfilter_wire_p filter_p vss {0.15f*cscale}
Cfilter_wire_n filter_n vss {0.15f*cscale}
Cmid_p mid_p vss {0.15f*cscale}
Cmid_n mid_n vss {0.15f*cscale}
Ctail_a tail_a vss {0.15f*cscale}
Cinner_p inner_p vss {0.15f*cscale}
Cinner_n inner_n vss {0.15f*cscale}
Cinner_filter_wire_p inner_filter_p vss {0.15f*cscale}
Cinner_filter_wire_n inner_filter_n vss {0.15f*cscale}
Ctail_b tail_b vss {0.15f*cscale}
Coutp outp vss {0.15f*cscale}
Coutn outn vss {0.15f*cscale}
.ends sub_cell
