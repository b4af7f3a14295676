.subckt dco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 dith ref vdd vss

* ring, stage 0 crossed
Xstage0 ph14 ph6 ph0 ph8 vbn vbp vdd vss delay_cell
Xstage1 ph0 ph8 ph2 ph10 vbn vbp vdd vss delay_cell
Xstage2 ph2 ph10 ph4 ph12 vbn vbp vdd vss delay_cell
Xstage3 ph4 ph12 ph6 ph14 vbn vbp vdd vss delay_cell

* band banks
Xband0 ph0 ph8 b0 b1 b2 b3 vdd vss band_bank
Xband1 ph2 ph10 b0 b1 b2 b3 vdd vss band_bank
Xband2 ph4 ph12 b0 b1 b2 b3 vdd vss band_bank
Xband3 ph6 ph14 b0 b1 b2 b3 vdd vss band_bank

* bias
Xdac ctl f0 f1 f2 f3 f4 f5 dith ref vdd vss fine_dac
Xbias ctl vbn vbp vdd vss replica_bias

Cph0 ph0 vss {0.15f*cscale}
Cph2 ph2 vss {0.15f*cscale}
Cph4 ph4 vss {0.15f*cscale}
Cph6 ph6 vss {0.15f*cscale}
Cph8 ph8 vss {0.15f*cscale}
Cph10 ph10 vss {0.15f*cscale}
Cph12 ph12 vss {0.15f*cscale}
Cph14 ph14 vss {0.15f*cscale}
Cctl ctl vss {0.15f*cscale}
.ends dco
