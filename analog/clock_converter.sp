.subckt clock_converter inp inn out vdd vss

* input coupling
* 0.8 fF into a near virtual ground: about 0.6 fF seen by each ring node, the mean load of the
* converter before its preamplifiers
Ccouple_p inp pre_p {0.8f*cscale}
Ccouple_n inn pre_n {0.8f*cscale}

* preamplifiers
* Capacitive feedback sets the gain flat over the band, and the 1 Mohm resistor holds each inverter
* at its own trip point, so the inverter stays linear over the ring swing and its threshold draws
* barely move the edge. The gain of about 3 raises the edge rate into the self-biased stages,
* whose draws set the skew. A resistor alone in the feedback gave a phase lead that moved the
* path delay by 24 ps from 2.5 to 4 GHz and with the input edge shape.
* 2 fins: open-loop gain enough for 0.15 fF of feedback, class-A current small against the path
Npre_p_up amp_p pre_p vdd vdd pmos_slvt l=20n nfin=2
Npre_p_down amp_p pre_p vss vss nmos_slvt l=20n nfin=2
Rlocal_p amp_p pre_p {1000k*rscale}
Cfeed_p amp_p pre_p {0.15f*cscale}
Npre_n_up amp_n pre_n vdd vdd pmos_slvt l=20n nfin=2
Npre_n_down amp_n pre_n vss vss nmos_slvt l=20n nfin=2
Rlocal_n amp_n pre_n {1000k*rscale}
Cfeed_n amp_n pre_n {0.15f*cscale}

* stage coupling, each preamplifier into the other branch since it inverts
* 3 fF: about 85% of the preamplifier swing reaches the gates
Cstage_p amp_p bias_n {3f*cscale}
Cstage_n amp_n bias_p {3f*cscale}

* two-pole bias filters
* 250 kohm and 1 fF: within 1 ps of final delay 4.0 ns after power-up at ss, ripple kept low down to 2.5 GHz
Rfilter_p mid filter_p {250k*rscale}
Cfilter_p filter_p vss {1f*cscale}
Rbias_p filter_p bias_p {250k*rscale}
Rfilter_n out filter_n {250k*rscale}
Cfilter_n filter_n vss {1f*cscale}
Rbias_n filter_n bias_n {250k*rscale}

* self-biased inverter on amp_n
* slvt 2 fins: the gate sits near its trip point with little overdrive
Npull_up mid bias_p vdd vdd pmos_slvt l=20n nfin=2
Npull_down mid bias_p vss vss nmos_slvt l=20n nfin=2

* output inverter
* 2 fins: matches the amp_n branch delay to the amp_p branch at out
Nout_up out mid vdd vdd pmos_slvt l=20n nfin=2
Nout_down out mid vss vss nmos_slvt l=20n nfin=2

* self-biased inverter on amp_p, driving out directly
* 4 fins: takes about half of out, so the offsets of both branches average
Nshare_up out bias_n vdd vdd pmos_slvt l=20n nfin=4
Nshare_down out bias_n vss vss nmos_slvt l=20n nfin=4

Cpre_p pre_p vss {0.15f*cscale}
Cpre_n pre_n vss {0.15f*cscale}
Camp_p amp_p vss {0.15f*cscale}
Camp_n amp_n vss {0.15f*cscale}
Cbias_p bias_p vss {0.15f*cscale}
Cbias_n bias_n vss {0.15f*cscale}
Cfilter_wire_p filter_p vss {0.15f*cscale}
Cfilter_wire_n filter_n vss {0.15f*cscale}
Cmid mid vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
.ends clock_converter
