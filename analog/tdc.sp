.subckt tdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* complement of start
* 4 fins here and 3 in the first stage of the tap line: tap k and tapbar k then cross
* within 0.4 ps at every corner (1.2 ps at tap0). A skew between the lines shifts the
* common mode at the crossing in opposite directions on even and odd flops and widens
* every other code.
Nphead startbar start vdd vdd pmos_slvt l=20n nfin=4
Nnhead startbar start vss vss nmos_slvt l=20n nfin=4

* delay lines
* 4 fins slvt: slvt has the smallest delay spread over the corners, and a wide stage
* keeps the wire load, which follows cscale, a small part of the tap load
Nptap0 tap0 start vdd vdd pmos_slvt l=20n nfin=3
Nntap0 tap0 start vss vss nmos_slvt l=20n nfin=3
Nptap1 tap1 tap0 vdd vdd pmos_slvt l=20n nfin=4
Nntap1 tap1 tap0 vss vss nmos_slvt l=20n nfin=4
Nptap2 tap2 tap1 vdd vdd pmos_slvt l=20n nfin=4
Nntap2 tap2 tap1 vss vss nmos_slvt l=20n nfin=4
Nptap3 tap3 tap2 vdd vdd pmos_slvt l=20n nfin=4
Nntap3 tap3 tap2 vss vss nmos_slvt l=20n nfin=4
Nptap4 tap4 tap3 vdd vdd pmos_slvt l=20n nfin=4
Nntap4 tap4 tap3 vss vss nmos_slvt l=20n nfin=4
Nptap5 tap5 tap4 vdd vdd pmos_slvt l=20n nfin=4
Nntap5 tap5 tap4 vss vss nmos_slvt l=20n nfin=4
Nptap6 tap6 tap5 vdd vdd pmos_slvt l=20n nfin=4
Nntap6 tap6 tap5 vss vss nmos_slvt l=20n nfin=4
Nptap7 tap7 tap6 vdd vdd pmos_slvt l=20n nfin=4
Nntap7 tap7 tap6 vss vss nmos_slvt l=20n nfin=4
Nptap8 tap8 tap7 vdd vdd pmos_slvt l=20n nfin=4
Nntap8 tap8 tap7 vss vss nmos_slvt l=20n nfin=4
Nptap9 tap9 tap8 vdd vdd pmos_slvt l=20n nfin=4
Nntap9 tap9 tap8 vss vss nmos_slvt l=20n nfin=4
Nptap10 tap10 tap9 vdd vdd pmos_slvt l=20n nfin=4
Nntap10 tap10 tap9 vss vss nmos_slvt l=20n nfin=4
Nptap11 tap11 tap10 vdd vdd pmos_slvt l=20n nfin=4
Nntap11 tap11 tap10 vss vss nmos_slvt l=20n nfin=4
Nptap12 tap12 tap11 vdd vdd pmos_slvt l=20n nfin=4
Nntap12 tap12 tap11 vss vss nmos_slvt l=20n nfin=4
Nptap13 tap13 tap12 vdd vdd pmos_slvt l=20n nfin=4
Nntap13 tap13 tap12 vss vss nmos_slvt l=20n nfin=4
Nptap14 tap14 tap13 vdd vdd pmos_slvt l=20n nfin=4
Nntap14 tap14 tap13 vss vss nmos_slvt l=20n nfin=4
Nptap15 tap15 tap14 vdd vdd pmos_slvt l=20n nfin=4
Nntap15 tap15 tap14 vss vss nmos_slvt l=20n nfin=4
* end stage loads tap15 like the other taps
Nptapend tapend tap15 vdd vdd pmos_slvt l=20n nfin=4
Nntapend tapend tap15 vss vss nmos_slvt l=20n nfin=4
* 1 fF: an end stage into bare wire gives a sub-picosecond edge that stalls the closed-loop transient
Ctapend_load tapend vss {1f*cscale}

Nptapbar0 tapbar0 startbar vdd vdd pmos_slvt l=20n nfin=4
Nntapbar0 tapbar0 startbar vss vss nmos_slvt l=20n nfin=4
Nptapbar1 tapbar1 tapbar0 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar1 tapbar1 tapbar0 vss vss nmos_slvt l=20n nfin=4
Nptapbar2 tapbar2 tapbar1 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar2 tapbar2 tapbar1 vss vss nmos_slvt l=20n nfin=4
Nptapbar3 tapbar3 tapbar2 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar3 tapbar3 tapbar2 vss vss nmos_slvt l=20n nfin=4
Nptapbar4 tapbar4 tapbar3 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar4 tapbar4 tapbar3 vss vss nmos_slvt l=20n nfin=4
Nptapbar5 tapbar5 tapbar4 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar5 tapbar5 tapbar4 vss vss nmos_slvt l=20n nfin=4
Nptapbar6 tapbar6 tapbar5 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar6 tapbar6 tapbar5 vss vss nmos_slvt l=20n nfin=4
Nptapbar7 tapbar7 tapbar6 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar7 tapbar7 tapbar6 vss vss nmos_slvt l=20n nfin=4
Nptapbar8 tapbar8 tapbar7 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar8 tapbar8 tapbar7 vss vss nmos_slvt l=20n nfin=4
Nptapbar9 tapbar9 tapbar8 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar9 tapbar9 tapbar8 vss vss nmos_slvt l=20n nfin=4
Nptapbar10 tapbar10 tapbar9 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar10 tapbar10 tapbar9 vss vss nmos_slvt l=20n nfin=4
Nptapbar11 tapbar11 tapbar10 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar11 tapbar11 tapbar10 vss vss nmos_slvt l=20n nfin=4
Nptapbar12 tapbar12 tapbar11 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar12 tapbar12 tapbar11 vss vss nmos_slvt l=20n nfin=4
Nptapbar13 tapbar13 tapbar12 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar13 tapbar13 tapbar12 vss vss nmos_slvt l=20n nfin=4
Nptapbar14 tapbar14 tapbar13 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar14 tapbar14 tapbar13 vss vss nmos_slvt l=20n nfin=4
Nptapbar15 tapbar15 tapbar14 vdd vdd pmos_slvt l=20n nfin=4
Nntapbar15 tapbar15 tapbar14 vss vss nmos_slvt l=20n nfin=4
* end stage loads tapbar15 like the other taps
Nptapbarend tapbarend tapbar15 vdd vdd pmos_slvt l=20n nfin=4
Nntapbarend tapbarend tapbar15 vss vss nmos_slvt l=20n nfin=4
Ctapbarend_load tapbarend vss {1f*cscale}

* tap loads
* 19 fins: gate capacitance tied to a rail sets the lsb. Each tap carries an nmos when it
* falls for a rising start and a pmos when it rises, so the load is inverted for the
* half swing before the crossing.
Nnload0 vss tap0 vss vss nmos_slvt l=20n nfin=19
Npload0 vdd tapbar0 vdd vdd pmos_slvt l=20n nfin=19
Npload1 vdd tap1 vdd vdd pmos_slvt l=20n nfin=19
Nnload1 vss tapbar1 vss vss nmos_slvt l=20n nfin=19
Nnload2 vss tap2 vss vss nmos_slvt l=20n nfin=19
Npload2 vdd tapbar2 vdd vdd pmos_slvt l=20n nfin=19
Npload3 vdd tap3 vdd vdd pmos_slvt l=20n nfin=19
Nnload3 vss tapbar3 vss vss nmos_slvt l=20n nfin=19
Nnload4 vss tap4 vss vss nmos_slvt l=20n nfin=19
Npload4 vdd tapbar4 vdd vdd pmos_slvt l=20n nfin=19
Npload5 vdd tap5 vdd vdd pmos_slvt l=20n nfin=19
Nnload5 vss tapbar5 vss vss nmos_slvt l=20n nfin=19
Nnload6 vss tap6 vss vss nmos_slvt l=20n nfin=19
Npload6 vdd tapbar6 vdd vdd pmos_slvt l=20n nfin=19
Npload7 vdd tap7 vdd vdd pmos_slvt l=20n nfin=19
Nnload7 vss tapbar7 vss vss nmos_slvt l=20n nfin=19
Nnload8 vss tap8 vss vss nmos_slvt l=20n nfin=19
Npload8 vdd tapbar8 vdd vdd pmos_slvt l=20n nfin=19
Npload9 vdd tap9 vdd vdd pmos_slvt l=20n nfin=19
Nnload9 vss tapbar9 vss vss nmos_slvt l=20n nfin=19
Nnload10 vss tap10 vss vss nmos_slvt l=20n nfin=19
Npload10 vdd tapbar10 vdd vdd pmos_slvt l=20n nfin=19
Npload11 vdd tap11 vdd vdd pmos_slvt l=20n nfin=19
Nnload11 vss tapbar11 vss vss nmos_slvt l=20n nfin=19
Nnload12 vss tap12 vss vss nmos_slvt l=20n nfin=19
Npload12 vdd tapbar12 vdd vdd pmos_slvt l=20n nfin=19
Npload13 vdd tap13 vdd vdd pmos_slvt l=20n nfin=19
Nnload13 vss tapbar13 vss vss nmos_slvt l=20n nfin=19
Nnload14 vss tap14 vss vss nmos_slvt l=20n nfin=19
Npload14 vdd tapbar14 vdd vdd pmos_slvt l=20n nfin=19
Npload15 vdd tap15 vdd vdd pmos_slvt l=20n nfin=19
Nnload15 vss tapbar15 vss vss nmos_slvt l=20n nfin=19

* flops
* Inputs are swapped on the even taps, which fall for a rising start,
* so qk is high once the edge has passed tap k.
Xflop0 stop tapbar0 tap0 q0 qb0 vdd vss sa_flop
Xflop1 stop tap1 tapbar1 q1 qb1 vdd vss sa_flop
Xflop2 stop tapbar2 tap2 q2 qb2 vdd vss sa_flop
Xflop3 stop tap3 tapbar3 q3 qb3 vdd vss sa_flop
Xflop4 stop tapbar4 tap4 q4 qb4 vdd vss sa_flop
Xflop5 stop tap5 tapbar5 q5 qb5 vdd vss sa_flop
Xflop6 stop tapbar6 tap6 q6 qb6 vdd vss sa_flop
Xflop7 stop tap7 tapbar7 q7 qb7 vdd vss sa_flop
Xflop8 stop tapbar8 tap8 q8 qb8 vdd vss sa_flop
Xflop9 stop tap9 tapbar9 q9 qb9 vdd vss sa_flop
Xflop10 stop tapbar10 tap10 q10 qb10 vdd vss sa_flop
Xflop11 stop tap11 tapbar11 q11 qb11 vdd vss sa_flop
Xflop12 stop tapbar12 tap12 q12 qb12 vdd vss sa_flop
Xflop13 stop tap13 tapbar13 q13 qb13 vdd vss sa_flop
Xflop14 stop tapbar14 tap14 q14 qb14 vdd vss sa_flop
Xflop15 stop tap15 tapbar15 q15 qb15 vdd vss sa_flop

Cstartbar startbar vss {0.15f*cscale}
Ctap0 tap0 vss {0.15f*cscale}
Ctap1 tap1 vss {0.15f*cscale}
Ctap2 tap2 vss {0.15f*cscale}
Ctap3 tap3 vss {0.15f*cscale}
Ctap4 tap4 vss {0.15f*cscale}
Ctap5 tap5 vss {0.15f*cscale}
Ctap6 tap6 vss {0.15f*cscale}
Ctap7 tap7 vss {0.15f*cscale}
Ctap8 tap8 vss {0.15f*cscale}
Ctap9 tap9 vss {0.15f*cscale}
Ctap10 tap10 vss {0.15f*cscale}
Ctap11 tap11 vss {0.15f*cscale}
Ctap12 tap12 vss {0.15f*cscale}
Ctap13 tap13 vss {0.15f*cscale}
Ctap14 tap14 vss {0.15f*cscale}
Ctap15 tap15 vss {0.15f*cscale}
Ctapend tapend vss {0.15f*cscale}
Ctapbar0 tapbar0 vss {0.15f*cscale}
Ctapbar1 tapbar1 vss {0.15f*cscale}
Ctapbar2 tapbar2 vss {0.15f*cscale}
Ctapbar3 tapbar3 vss {0.15f*cscale}
Ctapbar4 tapbar4 vss {0.15f*cscale}
Ctapbar5 tapbar5 vss {0.15f*cscale}
Ctapbar6 tapbar6 vss {0.15f*cscale}
Ctapbar7 tapbar7 vss {0.15f*cscale}
Ctapbar8 tapbar8 vss {0.15f*cscale}
Ctapbar9 tapbar9 vss {0.15f*cscale}
Ctapbar10 tapbar10 vss {0.15f*cscale}
Ctapbar11 tapbar11 vss {0.15f*cscale}
Ctapbar12 tapbar12 vss {0.15f*cscale}
Ctapbar13 tapbar13 vss {0.15f*cscale}
Ctapbar14 tapbar14 vss {0.15f*cscale}
Ctapbar15 tapbar15 vss {0.15f*cscale}
Ctapbarend tapbarend vss {0.15f*cscale}
.ends tdc
