.subckt fine_dac ctl f0 f1 f2 f3 f4 f5 dith ref vdd vss

* reference
* The current is set by the gate voltage difference of the unit and wide devices across
* Rdegen and does not follow vdd. It rises hot and falls with the resistor scale, which holds
* the range at the slow hot corner, but cold or with high passives the ring stays below 4.0 GHz
* on band 0, and hot with low passives above 3.0 GHz on band 15.
* 8 fins each, three in series: a longer mirror device keeps its current at 0.35 V drop
Nload_a1 load_a1 bias vdd vdd pmos_rvt l=20n nfin=8
Nload_a2 load_a2 bias load_a1 vdd pmos_rvt l=20n nfin=8
Nload_a3 bias bias load_a2 vdd pmos_rvt l=20n nfin=8
* five in series: the vref branch sees the whole supply step, so its mirror is made longer
Nload_b1 load_b1 bias vdd vdd pmos_rvt l=20n nfin=8
Nload_b2 load_b2 bias load_b1 vdd pmos_rvt l=20n nfin=8
Nload_b3 load_b3 bias load_b2 vdd pmos_rvt l=20n nfin=8
Nload_b4 load_b4 bias load_b3 vdd pmos_rvt l=20n nfin=8
Nload_b5 vref bias load_b4 vdd pmos_rvt l=20n nfin=8
* 7 fins: with the copy below, sets the density of the dac sources, about 150 uA at fine 0 at tt
Nunit vref vref vss vss nmos_rvt l=20n nfin=7
* 480 fins: ratio near 69 puts about 0.1 V across Rdegen
Nwide wide vref degen vss nmos_rvt l=20n nfin=480
* 64 fins slvt: holds the wide drain against the supply
Nwide_cascode bias vref wide vss nmos_slvt l=20n nfin=64
Rdegen degen vss {14.5k*rscale}

* start-up
* The loop also rests with no current. While vref is low the sense device is off and
* Nstart pulls the mirror gate down. Two 1-fin devices in series: a few microamps once running.
Nstart_top start_mid vss vdd vdd pmos_rvt l=20n nfin=1
Nstart_bottom start vss start_mid vdd pmos_rvt l=20n nfin=1
* 4 fins slvt: holds start near 50 mV once vref is up
Nsense start vref vss vss nmos_slvt l=20n nfin=4
* 1 fin: off once running
Nstart bias start vss vss nmos_rvt l=20n nfin=1

* gate of the dac sources
* The sources and the output cascode sit on a copy of vref at 8 times the branch current.
* A code step kicks their gates through the switched drains and the cascode source, and the
* low-impedance copy takes the kick up in tens of picoseconds without reaching the reference loop.
* 64 fins each, five in series: eight vref branches
Ncopy1 copy1 bias vdd vdd pmos_rvt l=20n nfin=64
Ncopy2 copy2 bias copy1 vdd pmos_rvt l=20n nfin=64
Ncopy3 copy3 bias copy2 vdd pmos_rvt l=20n nfin=64
Ncopy4 copy4 bias copy3 vdd pmos_rvt l=20n nfin=64
Ncopy5 source_gate bias copy4 vdd pmos_rvt l=20n nfin=64
* 56 fins: eight unit devices
Ncopy_diode source_gate source_gate vss vss nmos_rvt l=20n nfin=56

* output cascode
* 300 fins slvt: holds the source drains near 0.13 V, so ctl and vdd steps reach the
* sources only through this device
Ncascode ctl source_gate common vss nmos_slvt l=20n nfin=300

* base current
* 296 fins: sets the fine span near 12% of f with a 1-fin lsb
Nbase common source_gate vss vss nmos_rvt l=20n nfin=296

* binary units, switch above source
* Each switch has half the fins of its source from bit 1 up, so every source sees the same
* drop across its switch and the carries into bits 4 and 5 stay within 0.02 lsb of one lsb at
* tt, ss and ff; with 1-fin switches up to bit 4 the carry into bit 4 was 1.0 to 2.9 lsb short.
* 1 fin: one lsb, the dither unit
Nswitch_d common dith sd vss nmos_rvt l=20n nfin=1
Nsource_d sd source_gate vss vss nmos_rvt l=20n nfin=1
* 1 fin: one lsb
Nswitch0 common f0 s0 vss nmos_rvt l=20n nfin=1
Nsource0 s0 source_gate vss vss nmos_rvt l=20n nfin=1
* 2 fins: two lsb, 1-fin switch
Nswitch1 common f1 s1 vss nmos_rvt l=20n nfin=1
Nsource1 s1 source_gate vss vss nmos_rvt l=20n nfin=2
* 4 fins: four lsb, 2-fin switch
Nswitch2 common f2 s2 vss nmos_rvt l=20n nfin=2
Nsource2 s2 source_gate vss vss nmos_rvt l=20n nfin=4
* 8 fins: eight lsb, 4-fin switch
Nswitch3 common f3 s3 vss nmos_rvt l=20n nfin=4
Nsource3 s3 source_gate vss vss nmos_rvt l=20n nfin=8
* 16 fins: sixteen lsb, 8-fin switch
Nswitch4 common f4 s4 vss nmos_rvt l=20n nfin=8
Nsource4 s4 source_gate vss vss nmos_rvt l=20n nfin=16
* 32 fins: thirty-two lsb, 16-fin switch
Nswitch5 common f5 s5 vss nmos_rvt l=20n nfin=16
Nsource5 s5 source_gate vss vss nmos_rvt l=20n nfin=32

Cbias bias vss {0.15f*cscale}
Cvref vref vss {0.15f*cscale}
Csource_gate source_gate vss {0.15f*cscale}
Ccopy1 copy1 vss {0.15f*cscale}
Ccopy2 copy2 vss {0.15f*cscale}
Ccopy3 copy3 vss {0.15f*cscale}
Ccopy4 copy4 vss {0.15f*cscale}
Cwide wide vss {0.15f*cscale}
Cdegen degen vss {0.15f*cscale}
Cload_a1 load_a1 vss {0.15f*cscale}
Cload_a2 load_a2 vss {0.15f*cscale}
Cload_b1 load_b1 vss {0.15f*cscale}
Cload_b2 load_b2 vss {0.15f*cscale}
Cload_b3 load_b3 vss {0.15f*cscale}
Cload_b4 load_b4 vss {0.15f*cscale}
Cstart_mid start_mid vss {0.15f*cscale}
Cstart start vss {0.15f*cscale}
Ccommon common vss {0.15f*cscale}
Csd sd vss {0.15f*cscale}
Cs0 s0 vss {0.15f*cscale}
Cs1 s1 vss {0.15f*cscale}
Cs2 s2 vss {0.15f*cscale}
Cs3 s3 vss {0.15f*cscale}
Cs4 s4 vss {0.15f*cscale}
Cs5 s5 vss {0.15f*cscale}
.ends fine_dac
