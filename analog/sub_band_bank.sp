.subckt sub_band_bank outp outn b0 b1 b2 b3 vdd vss

* each bit is a series switch between two equal caps across the pair, as in band_bank
* Caps at 0.54 of band_bank. A sub stage runs on 7/12 of a ring cell's current at 0.67 of its
* time constant, which gives 0.39. The rest holds 3T/16 on band 15, where the AC-coupled sub
* cell leads the most: at 0.42 the ff pair stayed early at trim code 63.
* bit 0
* 1 fin rvt: about 3 ps with the caps in series
C0p outp x0 {1.75f*cscale}
C0n outn y0 {1.75f*cscale}
Nswitch0 x0 b0 y0 vss nmos_rvt l=20n nfin=1

* bit 1
* 2 fins rvt
C1p outp x1 {3.5f*cscale}
C1n outn y1 {3.5f*cscale}
Nswitch1 x1 b1 y1 vss nmos_rvt l=20n nfin=2

* bit 2
* 3 fins rvt
C2p outp x2 {7f*cscale}
C2n outn y2 {7f*cscale}
Nswitch2 x2 b2 y2 vss nmos_rvt l=20n nfin=3

* bit 3
* 6 fins rvt
C3p outp x3 {14f*cscale}
C3n outn y3 {14f*cscale}
Nswitch3 x3 b3 y3 vss nmos_rvt l=20n nfin=6

* inner nodes held at vss, as in band_bank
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
.ends sub_band_bank
