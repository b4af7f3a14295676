.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* input pair
* 40 fins: moderate inversion keeps the small-signal gain near 2 at ss, where 28 fins gave 1.5
Nleft outn inp tail vss nmos_slvt l=20n nfin=40
Nright outp inn tail vss nmos_slvt l=20n nfin=40

* symmetric loads
* 24 and 36 fins: 370 uA at 0.3 V source-gate, and the weaker diode lifts the gain at balance
Ndiode_n outn outn vdd vdd pmos_slvt l=20n nfin=24
Ncontrol_n outn vbp vdd vdd pmos_slvt l=20n nfin=36
Ndiode_p outp outp vdd vdd pmos_slvt l=20n nfin=24
Ncontrol_p outp vbp vdd vdd pmos_slvt l=20n nfin=36

* tail
* 48 fins: 370 uA at tt and 450 uA at ss with the tail node above 0.15 V
Ntail tail vbn vss vss nmos_slvt l=20n nfin=48

Coutp outp vss {0.15f*cscale}
Coutn outn vss {0.15f*cscale}
Ctail tail vss {0.15f*cscale}
.ends delay_cell
