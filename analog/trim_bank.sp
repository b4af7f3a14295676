.subckt trim_bank outp outn t0 t1 t2 t3 t4 t5 vdd vss

* binary series-switched caps across the pair, inner nodes held at vss
* rvt switches stay off while the inner nodes swing below vss
* one bank on each sub stage, full scale about a third of the stage load on band 15
* An open bit leaves its cap in series with its inner node (about 0.19 fF of wire and junction
* on one fin), so it weighs about C*C/(C+0.19f) rather than C. Bits 0 to 3 are sized up
* against that to binary shares of bit 5 less bit 4, to keep the carries even.
* 1 fin
Ct0p outp x0 {0.30f*cscale}
Ct0n outn y0 {0.30f*cscale}
Nswitch0 x0 t0 y0 vss nmos_rvt l=20n nfin=1
* 1 fin: under 6 ps with the caps in series
Ct1p outp x1 {0.51f*cscale}
Ct1n outn y1 {0.51f*cscale}
Nswitch1 x1 t1 y1 vss nmos_rvt l=20n nfin=1
* 1 fin: about 6 ps with the caps in series
Ct2p outp x2 {0.91f*cscale}
Ct2n outn y2 {0.91f*cscale}
Nswitch2 x2 t2 y2 vss nmos_rvt l=20n nfin=1
* 2 fins: under 6 ps
Ct3p outp x3 {1.74f*cscale}
Ct3n outn y3 {1.74f*cscale}
Nswitch3 x3 t3 y3 vss nmos_rvt l=20n nfin=2
* 4 fins: under 6 ps
Ct4p outp x4 {3.33f*cscale}
Ct4n outn y4 {3.33f*cscale}
Nswitch4 x4 t4 y4 vss nmos_rvt l=20n nfin=4
* 8 fins: under 6 ps
Ct5p outp x5 {6.67f*cscale}
Ct5n outn y5 {6.67f*cscale}
Nswitch5 x5 t5 y5 vss nmos_rvt l=20n nfin=8

* inner node bias, as in the band bank
Rx0 x0 vss {200k*rscale}
Ry0 y0 vss {200k*rscale}
Rx1 x1 vss {200k*rscale}
Ry1 y1 vss {200k*rscale}
Rx2 x2 vss {200k*rscale}
Ry2 y2 vss {200k*rscale}
Rx3 x3 vss {200k*rscale}
Ry3 y3 vss {200k*rscale}
Rx4 x4 vss {200k*rscale}
Ry4 y4 vss {200k*rscale}
Rx5 x5 vss {200k*rscale}
Ry5 y5 vss {200k*rscale}

Cx0 x0 vss {0.15f*cscale}
Cy0 y0 vss {0.15f*cscale}
Cx1 x1 vss {0.15f*cscale}
Cy1 y1 vss {0.15f*cscale}
Cx2 x2 vss {0.15f*cscale}
Cy2 y2 vss {0.15f*cscale}
Cx3 x3 vss {0.15f*cscale}
Cy3 y3 vss {0.15f*cscale}
Cx4 x4 vss {0.15f*cscale}
Cy4 y4 vss {0.15f*cscale}
Cx5 x5 vss {0.15f*cscale}
Cy5 y5 vss {0.15f*cscale}
.ends trim_bank
