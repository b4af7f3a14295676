.subckt clock_converter inp inn out vdd vss

* input coupling
* 2 fF: about 80% of the ring swing reaches the gates, 0.5 to 0.7 fF seen by the ring
Ccouple_p inp bias_p {2f*cscale}
Ccouple_n inn bias_n {2f*cscale}

* two-pole bias filters
* 250 kohm and 1 fF: within 1 ps of final delay 3.8 ns after power-up at ss, ripple kept low down to 2.5 GHz
Rfilter_p mid filter_p {250k*rscale}
Cfilter_p filter_p vss {1f*cscale}
Rbias_p filter_p bias_p {250k*rscale}
Rfilter_n out filter_n {250k*rscale}
Cfilter_n filter_n vss {1f*cscale}
Rbias_n filter_n bias_n {250k*rscale}

* self-biased inverter on inp
* slvt 2 fins: the gate sits near its trip point with little overdrive, rvt doubled the mismatch skew
Npull_up mid bias_p vdd vdd pmos_slvt l=20n nfin=2
Npull_down mid bias_p vss vss nmos_slvt l=20n nfin=2

* output inverter
* 2 fins: matches the inp branch delay to the inn branch at out
Nout_up out mid vdd vdd pmos_slvt l=20n nfin=2
Nout_down out mid vss vss nmos_slvt l=20n nfin=2

* self-biased inverter on inn, driving out directly
* 4 fins: takes about half of out, so the offsets of both branches average
Nshare_up out bias_n vdd vdd pmos_slvt l=20n nfin=4
Nshare_down out bias_n vss vss nmos_slvt l=20n nfin=4

Cbias_p bias_p vss {0.15f*cscale}
Cbias_n bias_n vss {0.15f*cscale}
Cfilter_wire_p filter_p vss {0.15f*cscale}
Cfilter_wire_n filter_n vss {0.15f*cscale}
Cmid mid vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
.ends clock_converter
