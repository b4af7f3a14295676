.subckt sa_flop clk inp inn q qb vdd vss

* strongarm front end
* 4 fins: tail current sets the regeneration speed
Nntail tail clk vss vss nmos_lvt l=20n nfin=4
* 2 fins: small input pair, since every tdc tap drives one
Nninset midset inp tail vss nmos_lvt l=20n nfin=2
Nninreset midreset inn tail vss nmos_lvt l=20n nfin=2
* 2 fins: cross pair matched between nmos and pmos for a symmetric latch
Nnxset outset outreset midset vss nmos_lvt l=20n nfin=2
Nnxreset outreset outset midreset vss nmos_lvt l=20n nfin=2
Npxset outset outreset vdd vdd pmos_lvt l=20n nfin=2
Npxreset outreset outset vdd vdd pmos_lvt l=20n nfin=2

* precharge
* Keep the middle precharge. Without it the middle nodes keep charge from the last
* decision and the flop repeats it at 0.5 mV after a rail-to-rail input.
* 1 fin: precharge has the whole low half of clk
Nppreset outset clk vdd vdd pmos_lvt l=20n nfin=1
Nppreres outreset clk vdd vdd pmos_lvt l=20n nfin=1
Nppremidset midset clk vdd vdd pmos_lvt l=20n nfin=1
Nppremidres midreset clk vdd vdd pmos_lvt l=20n nfin=1

* ratioed latch
* 2 fins: pull-ups overpower the 1 fin keeper nmos
Npsetq q outset vdd vdd pmos_lvt l=20n nfin=2
Npsetqb qb outreset vdd vdd pmos_lvt l=20n nfin=2
* 1 fin: weak keepers so either pull-up flips them
Npkeepq q qb vdd vdd pmos_lvt l=20n nfin=1
Nnkeepq q qb vss vss nmos_lvt l=20n nfin=1
Npkeepqb qb q vdd vdd pmos_lvt l=20n nfin=1
Nnkeepqb qb q vss vss nmos_lvt l=20n nfin=1

Ctail tail vss {0.15f*cscale}
Cmidset midset vss {0.15f*cscale}
Cmidreset midreset vss {0.15f*cscale}
* The gate load of a pull-up is larger when its drain sits at vdd, which favours
* the opposite of the stored bit. The added 0.35 fF swamps that difference.
Coutset outset vss {0.5f*cscale}
Coutreset outreset vss {0.5f*cscale}
Cq q vss {0.15f*cscale}
Cqb qb vss {0.15f*cscale}
.ends sa_flop
