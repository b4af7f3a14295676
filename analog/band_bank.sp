.subckt band_bank outp outn b0 b1 b2 b3 vdd vss

* fixed load
* 30 fF: puts band 0 near 5.3 GHz at tt
Cbase_p outp vss {30f*cscale}
Cbase_n outn vss {30f*cscale}

* each bit is a series switch between two equal caps across the pair, which adds
* the value of one cap to each output for a differential swing
* bit 0
* 2 fins rvt: about 5 ps with the two caps in series, and firmly off while the
* inner nodes swing below vss (slvt leaked 140 times more and stalled the transient)
C0p outp x0 {3.2f*cscale}
C0n outn y0 {3.2f*cscale}
Nswitch0 x0 b0 y0 vss nmos_rvt l=20n nfin=2

* bit 1
* 4 fins rvt: same time constant as bit 0
C1p outp x1 {6.4f*cscale}
C1n outn y1 {6.4f*cscale}
Nswitch1 x1 b1 y1 vss nmos_rvt l=20n nfin=4

* bit 2
* 8 fins rvt: same time constant as bit 0
C2p outp x2 {12.8f*cscale}
C2n outn y2 {12.8f*cscale}
Nswitch2 x2 b2 y2 vss nmos_rvt l=20n nfin=8

* bit 3
* 16 fins rvt: same time constant as bit 0
C3p outp x3 {25.6f*cscale}
C3n outn y3 {25.6f*cscale}
Nswitch3 x3 b3 y3 vss nmos_rvt l=20n nfin=16

* The inner nodes are held at vss through high resistors. Left floating they settle
* wherever leakage puts them, and near the output common mode the switch never turns on.
Rx0 x0 vss {200k*rscale}
Ry0 y0 vss {200k*rscale}
Rx1 x1 vss {200k*rscale}
Ry1 y1 vss {200k*rscale}
Rx2 x2 vss {200k*rscale}
Ry2 y2 vss {200k*rscale}
Rx3 x3 vss {200k*rscale}
Ry3 y3 vss {200k*rscale}

Cx0 x0 vss {0.15f*cscale}
Cy0 y0 vss {0.15f*cscale}
Cx1 x1 vss {0.15f*cscale}
Cy1 y1 vss {0.15f*cscale}
Cx2 x2 vss {0.15f*cscale}
Cy2 y2 vss {0.15f*cscale}
Cx3 x3 vss {0.15f*cscale}
Cy3 y3 vss {0.15f*cscale}
.ends band_bank
