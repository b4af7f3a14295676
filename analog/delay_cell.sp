.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* input pair
* 78 fins: the wide pair sits on a lower gate-source voltage and leaves the tail node near
* 0.2 V at ss for the tail resistor. Its gates are small next to the band bank.
Nleft outn inp tail vss nmos_slvt l=20n nfin=78
Nright outp inn tail vss nmos_slvt l=20n nfin=78

* symmetric loads
* 24 and 36 fins, the control devices degenerated
Ndiode_n outn outn vdd vdd pmos_slvt l=20n nfin=24
Ncontrol_n outn vbp control_n vdd pmos_slvt l=20n nfin=36
Ndiode_p outp outp vdd vdd pmos_slvt l=20n nfin=24
Ncontrol_p outp vbp control_p vdd pmos_slvt l=20n nfin=36

* control degeneration
* 600 ohm: a threshold draw on a control device moves its current, and through the diode the
* low level, less than bare. More resistance took the fine span below what the band steps need,
* because vbp then moves the control current less.
Rcontrol_n vdd control_n {600*rscale}
Rcontrol_p vdd control_p {600*rscale}

* tail
* 84 fins over 200 ohm: the resistor takes part of the tail's threshold draw. With 400 ohm the
* tail ran into triode at ss, vbn reached the amplifier's limit and the fine span collapsed.
Ntail tail vbn tail_source vss nmos_slvt l=20n nfin=84
Rtail tail_source vss {200*rscale}

Coutp outp vss {0.15f*cscale}
Coutn outn vss {0.15f*cscale}
Ctail tail vss {0.15f*cscale}
Ccontrol_n control_n vss {0.15f*cscale}
Ccontrol_p control_p vss {0.15f*cscale}
Ctail_source tail_source vss {0.15f*cscale}
.ends delay_cell
