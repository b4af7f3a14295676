.subckt fine_dac ctl f0 f1 f2 f3 f4 f5 dith vdd vss

* reference gate at 0.4 vdd
* The sources run near threshold on purpose. Their current rises at the slow hot corner
* and falls at the fast cold one, which offsets most of the capacitor spread.
Rtop vdd vref {57k*rscale}
Rbottom vref vss {43k*rscale}

* base current
* 296 fins: sets the fine span near 12% of f with a 1-fin lsb
Nbase ctl vref vss vss nmos_rvt l=20n nfin=296

* binary units, switch above source
* 1 fin: one lsb
Nswitch_d ctl dith sd vss nmos_rvt l=20n nfin=1
Nsource_d sd vref vss vss nmos_rvt l=20n nfin=1
* 1 fin: one lsb
Nswitch0 ctl f0 s0 vss nmos_rvt l=20n nfin=1
Nsource0 s0 vref vss vss nmos_rvt l=20n nfin=1
* 2 fins: two lsb
Nswitch1 ctl f1 s1 vss nmos_rvt l=20n nfin=1
Nsource1 s1 vref vss vss nmos_rvt l=20n nfin=2
* 4 fins: four lsb
Nswitch2 ctl f2 s2 vss nmos_rvt l=20n nfin=1
Nsource2 s2 vref vss vss nmos_rvt l=20n nfin=4
* 8 fins: eight lsb
Nswitch3 ctl f3 s3 vss nmos_rvt l=20n nfin=1
Nsource3 s3 vref vss vss nmos_rvt l=20n nfin=8
* 16 fins: sixteen lsb
Nswitch4 ctl f4 s4 vss nmos_rvt l=20n nfin=1
Nsource4 s4 vref vss vss nmos_rvt l=20n nfin=16
* 32 fins: thirty-two lsb
Nswitch5 ctl f5 s5 vss nmos_rvt l=20n nfin=2
Nsource5 s5 vref vss vss nmos_rvt l=20n nfin=32

Cvref vref vss {0.15f*cscale}
Csd sd vss {0.15f*cscale}
Cs0 s0 vss {0.15f*cscale}
Cs1 s1 vss {0.15f*cscale}
Cs2 s2 vss {0.15f*cscale}
Cs3 s3 vss {0.15f*cscale}
Cs4 s4 vss {0.15f*cscale}
Cs5 s5 vss {0.15f*cscale}
.ends fine_dac
