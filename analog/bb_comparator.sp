.subckt bb_comparator r c chop en out vdd vss

* chop select
* 1 fin: drives four transmission gate gates only
Npchop chopbar chop vdd vdd pmos_lvt l=20n nfin=1
Nnchop chopbar chop vss vss nmos_lvt l=20n nfin=1

* input swap
* 2 fins: each port passes one gate to either arbiter side, so both sides and both chop states see the same path
Nnfirstr first chopbar r vss nmos_lvt l=20n nfin=2
Npfirstr first chop r vdd pmos_lvt l=20n nfin=2
Nnfirstc first chop c vss nmos_lvt l=20n nfin=2
Npfirstc first chopbar c vdd pmos_lvt l=20n nfin=2
Nnsecondc second chopbar c vss nmos_lvt l=20n nfin=2
Npsecondc second chop c vdd pmos_lvt l=20n nfin=2
Nnsecondr second chop r vss nmos_lvt l=20n nfin=2
Npsecondr second chopbar r vdd pmos_lvt l=20n nfin=2

* edge arbiter
* Two cross-coupled nand gates: the first rising input pulls its own grant low and
* holds the other side off, and neither edge passes any gate before the race.
* 1 fin: with the strobe gate each port draws 0.46 fC an edge at tt, the load the phase paths were sized with
Npgrantfirst grantfirst first vdd vdd pmos_lvt l=20n nfin=1
Npholdfirst grantfirst grantsecond vdd vdd pmos_lvt l=20n nfin=1
Nngrantfirst grantfirst first stackfirst vss nmos_lvt l=20n nfin=1
Nnholdfirst stackfirst grantsecond vss vss nmos_lvt l=20n nfin=1
Npgrantsecond grantsecond second vdd vdd pmos_lvt l=20n nfin=1
Npholdsecond grantsecond grantfirst vdd vdd pmos_lvt l=20n nfin=1
Nngrantsecond grantsecond second stacksecond vss nmos_lvt l=20n nfin=1
Nnholdsecond stacksecond grantfirst vss vss nmos_lvt l=20n nfin=1

* strobe when both inputs are high
* The strobe falls with the first falling input, before the grants swap, so the flop
* is already precharging when the race runs again the other way.
* 1 fin: two stacks in parallel with the input order swapped load both sides alike
Npbothfirst bothbar first vdd vdd pmos_lvt l=20n nfin=1
Npbothsecond bothbar second vdd vdd pmos_lvt l=20n nfin=1
Npbothen bothbar en vdd vdd pmos_lvt l=20n nfin=1
Nnbothfirsttop bothbar first bothfirstmid vss nmos_lvt l=20n nfin=1
Nnbothfirstmid bothfirstmid second bothstack vss nmos_lvt l=20n nfin=1
Nnbothsecondtop bothbar second bothsecondmid vss nmos_lvt l=20n nfin=1
Nnbothsecondmid bothsecondmid first bothstack vss nmos_lvt l=20n nfin=1
* 2 fins: shared by both stacks
Nnbothen bothstack en vss vss nmos_lvt l=20n nfin=2

* clock buffer
* 2 fins: three stages give the race a few gate delays to settle before the flop reads it
Npdelayone delayone bothbar vdd vdd pmos_lvt l=20n nfin=2
Nndelayone delayone bothbar vss vss nmos_lvt l=20n nfin=2
Npdelaytwo delaytwo delayone vdd vdd pmos_lvt l=20n nfin=2
Nndelaytwo delaytwo delayone vss vss nmos_lvt l=20n nfin=2
* 3 fins: sharp clock edge into the flop tail keeps the aperture short
Npclock clock delaytwo vdd vdd pmos_lvt l=20n nfin=3
Nnclock clock delaytwo vss vss nmos_lvt l=20n nfin=3

* decision
* the flop reads which grant is low and holds it through the precharge
Xflop clock grantsecond grantfirst out outbar vdd vss sa_flop

Cchopbar chopbar vss {0.15f*cscale}
Cfirst first vss {0.15f*cscale}
Csecond second vss {0.15f*cscale}
Cstackfirst stackfirst vss {0.15f*cscale}
Cstacksecond stacksecond vss {0.15f*cscale}
Cgrantfirst grantfirst vss {0.15f*cscale}
Cgrantsecond grantsecond vss {0.15f*cscale}
Cbothbar bothbar vss {0.15f*cscale}
Cbothfirstmid bothfirstmid vss {0.15f*cscale}
Cbothsecondmid bothsecondmid vss {0.15f*cscale}
Cbothstack bothstack vss {0.15f*cscale}
Cdelayone delayone vss {0.15f*cscale}
Cdelaytwo delaytwo vss {0.15f*cscale}
Cclock clock vss {0.15f*cscale}
.ends bb_comparator
