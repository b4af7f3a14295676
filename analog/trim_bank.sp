.subckt trim_bank outp outn t0 t1 t2 t3 t4 t5 vdd vss

* series-switched caps across the pair, inner nodes held at vss
* rvt switches stay off while the inner nodes swing below vss
* one bank on each sub stage, full scale about a third of the stage load on band 15

* An open bit leaves its cap in series with its inner node, so it weighs C*C/S rather than C,
* where S is the cap plus all else on that node. Bits 0 to 3 share one S of about 2 fF, so wire
* and junction scale their weights alike and the low carries stay even.

* low bits, binary
* 2 fins: under 6 ps with S on each side, as bit 3
Ct0p outp x0 {0.61f*cscale}
Ct0n outn y0 {0.61f*cscale}
Nswitch0 x0 t0 y0 vss nmos_rvt l=20n nfin=2
Ct1p outp x1 {0.86f*cscale}
Ct1n outn y1 {0.86f*cscale}
Nswitch1 x1 t1 y1 vss nmos_rvt l=20n nfin=2
Ct2p outp x2 {1.22f*cscale}
Ct2n outn y2 {1.22f*cscale}
Nswitch2 x2 t2 y2 vss nmos_rvt l=20n nfin=2
Ct3p outp x3 {1.74f*cscale}
Ct3n outn y3 {1.74f*cscale}
Nswitch3 x3 t3 y3 vss nmos_rvt l=20n nfin=2

* inner-node caps of bits 0 to 2, up to the S of bit 3
Cinner_x0 x0 vss {1.10f*cscale}
Cinner_y0 y0 vss {1.10f*cscale}
Cinner_x1 x1 vss {0.85f*cscale}
Cinner_y1 y1 vss {0.85f*cscale}
Cinner_x2 x2 vss {0.50f*cscale}
Cinner_y2 y2 vss {0.50f*cscale}

* upper bits as three equal segments of 16 lsb
* The segments sit a little under 16 lsb, so the carry into them stays under twice the mean
* step with the wire doubled, where the low bits lose more of their weight than a segment.
* 4 fins: under 6 ps
Cseg0p outp xs0 {3.33f*cscale}
Cseg0n outn ys0 {3.33f*cscale}
Nswitch_s0 xs0 u0 ys0 vss nmos_rvt l=20n nfin=4
Cseg1p outp xs1 {3.33f*cscale}
Cseg1n outn ys1 {3.33f*cscale}
Nswitch_s1 xs1 t5 ys1 vss nmos_rvt l=20n nfin=4
Cseg2p outp xs2 {3.33f*cscale}
Cseg2n outn ys2 {3.33f*cscale}
Nswitch_s2 xs2 u2 ys2 vss nmos_rvt l=20n nfin=4

* segment lines t4|t5 and t4&t5, each a transmission gate from t4 steered by t5
* Every node is driven at every code. A NOR2 and a NAND2 leave a stack node floating at codes
* 0 and 63, and the sub_line deck then finds no operating point at ss_cold.
* 1 fin: static lines into one switch gate each
Ninv_p t5_n t5 vdd vdd pmos_lvt l=20n nfin=1
Ninv_n t5_n t5 vss vss nmos_lvt l=20n nfin=1
Npass_or_n u0 t5_n t4 vss nmos_lvt l=20n nfin=1
Npass_or_p u0 t5 t4 vdd pmos_lvt l=20n nfin=1
Npull_up u0 t5_n vdd vdd pmos_lvt l=20n nfin=1
Npass_and_n u2 t5 t4 vss nmos_lvt l=20n nfin=1
Npass_and_p u2 t5_n t4 vdd pmos_lvt l=20n nfin=1
Npull_down u2 t5_n vss vss nmos_lvt l=20n nfin=1

* inner node bias, as in the band bank
Rx0 x0 vss {200k*rscale}
Ry0 y0 vss {200k*rscale}
Rx1 x1 vss {200k*rscale}
Ry1 y1 vss {200k*rscale}
Rx2 x2 vss {200k*rscale}
Ry2 y2 vss {200k*rscale}
Rx3 x3 vss {200k*rscale}
Ry3 y3 vss {200k*rscale}
Rxs0 xs0 vss {200k*rscale}
Rys0 ys0 vss {200k*rscale}
Rxs1 xs1 vss {200k*rscale}
Rys1 ys1 vss {200k*rscale}
Rxs2 xs2 vss {200k*rscale}
Rys2 ys2 vss {200k*rscale}

Cx0 x0 vss {0.15f*cscale}
Cy0 y0 vss {0.15f*cscale}
Cx1 x1 vss {0.15f*cscale}
Cy1 y1 vss {0.15f*cscale}
Cx2 x2 vss {0.15f*cscale}
Cy2 y2 vss {0.15f*cscale}
Cx3 x3 vss {0.15f*cscale}
Cy3 y3 vss {0.15f*cscale}
Cxs0 xs0 vss {0.15f*cscale}
Cys0 ys0 vss {0.15f*cscale}
Cxs1 xs1 vss {0.15f*cscale}
Cys1 ys1 vss {0.15f*cscale}
Cxs2 xs2 vss {0.15f*cscale}
Cys2 ys2 vss {0.15f*cscale}
Ct5_n t5_n vss {0.15f*cscale}
Cu0 u0 vss {0.15f*cscale}
Cu2 u2 vss {0.15f*cscale}
.ends trim_bank
