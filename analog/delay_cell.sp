.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* input pair
* 78 fins: the wide pair sits on a lower gate-source voltage and leaves the tail node about
* 0.25 V at tt, room for the tail resistor at ss. Its gates are small next to the band bank.
Nleft outn inp tail vss nmos_slvt l=20n nfin=78
Nright outp inn tail vss nmos_slvt l=20n nfin=78

* symmetric loads
* 24 and 36 fins, the control devices degenerated
Ndiode_n outn outn vdd vdd pmos_slvt l=20n nfin=24
Ncontrol_n outn vbp control_n vdd pmos_slvt l=20n nfin=36
Ndiode_p outp outp vdd vdd pmos_slvt l=20n nfin=24
Ncontrol_p outp vbp control_p vdd pmos_slvt l=20n nfin=36

* control degeneration
* 1200 ohm: a threshold draw on a control device moves its current, and through the diode the
* low level, several times less than bare. The diode stays bare, because at a given current its
* draw shifts the low level one for one whatever sits in series, and a drop there costs ss headroom.
Rcontrol_n vdd control_n {1200*rscale}
Rcontrol_p vdd control_p {1200*rscale}

* tail
* 84 fins over 400 ohm: the resistor takes most of the tail's threshold draw. The device runs
* close to triode at ss, and the width keeps vbn near 0.6 V there at the top fine code.
Ntail tail vbn tail_source vss nmos_slvt l=20n nfin=84
Rtail tail_source vss {400*rscale}

Coutp outp vss {0.15f*cscale}
Coutn outn vss {0.15f*cscale}
Ctail tail vss {0.15f*cscale}
Ccontrol_n control_n vss {0.15f*cscale}
Ccontrol_p control_p vss {0.15f*cscale}
Ctail_source tail_source vss {0.15f*cscale}
.ends delay_cell
