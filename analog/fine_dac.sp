.subckt fine_dac ctl f0 f1 f2 f3 f4 f5 dith ref vdd vss

* reference
* The current is set by charge balance on hold. In every reference cycle two capacitors,
* sampled across a copy of the Nmirror diode of replica_bias, dump their charge into hold, one
* after each edge, while a copy of the base draws from hold all the time. The current therefore
* follows f*C*Vsw and not the duty cycle of ref, as the ring's frequency goes as I/(cscale*Vsw):
* band 0 at fine 63 and band 15 at fine 0 stay either side of 3.0 to 4.0 GHz over supply,
* temperature, process and passives. With the clock stopped low nothing reaches tune, so the
* current holds while hold runs down. Hold, smooth and tune settle over about a microsecond from
* power-up, every other node within about 2 ns.

* quiet copy of source_gate
* The sampling edges kick the replica and sink gates through their drains, so those gates sit
* on a diode of their own, fed from bias like source_gate, and the kicks stay off source_gate
* and the dac sources. A diode node settles with the mirror it copies, so nothing on this path
* is slow at power-up.
* 8 fins each, five in series: one eighth of the copy branch
Nquiet1 quiet1 bias vdd vdd pmos_rvt l=20n nfin=8
Nquiet2 quiet2 bias quiet1 vdd pmos_rvt l=20n nfin=8
Nquiet3 quiet3 bias quiet2 vdd pmos_rvt l=20n nfin=8
Nquiet4 quiet4 bias quiet3 vdd pmos_rvt l=20n nfin=8
Nquiet5 quiet_gate bias quiet4 vdd pmos_rvt l=20n nfin=8
* 7 fins: the density of Ncopy_diode, so quiet_gate stands at source_gate
Nquiet_diode quiet_gate quiet_gate vss vss nmos_rvt l=20n nfin=7

* replica of Nmirror
* 2 fins slvt: Nmirror density with 21 of the 296 base fins below
Nswing_diode swing swing vdd vdd pmos_slvt l=20n nfin=2
* 25 fins each: output cascode and base at 21/296, plus 4/296 for the charge the bottom
* plates return to swing, which the diode would otherwise not carry
Nswing_cascode swing quiet_gate swing_common vss nmos_slvt l=20n nfin=25
Nswing_source swing_common quiet_gate vss vss nmos_rvt l=20n nfin=25
* 50 fF: smaller sampling kick on swing, recovered well before the phase ends
Cswing_hold swing vss {50f*cscale}

* copy of the base on hold
* 4 fins each: 4/296 of the fine-0 current, about 2 uA at tt, drawn all the time, so the charge
* balance does not follow the duty cycle of ref
Nsink_cascode hold quiet_gate sink_common vss nmos_slvt l=20n nfin=4
Nsink_source sink_common quiet_gate vss vss nmos_rvt l=20n nfin=4

* non-overlapping phases
* 1 fin lvt: local inverter, so the phase edges follow ref within a few ps
Nref_p ref_b ref vdd vdd pmos_lvt l=20n nfin=1
Nref_n ref_b ref vss vss nmos_lvt l=20n nfin=1
* nor gates, 2-fin series pmos
Nnor1_pa nor1_mid ref_b vdd vdd pmos_lvt l=20n nfin=2
Nnor1_pb nor1 phase2 nor1_mid vdd pmos_lvt l=20n nfin=2
Nnor1_na nor1 ref_b vss vss nmos_lvt l=20n nfin=1
Nnor1_nb nor1 phase2 vss vss nmos_lvt l=20n nfin=1
Nnor2_pa nor2_mid ref vdd vdd pmos_lvt l=20n nfin=2
Nnor2_pb nor2 phase1 nor2_mid vdd pmos_lvt l=20n nfin=2
Nnor2_na nor2 ref vss vss nmos_lvt l=20n nfin=1
Nnor2_nb nor2 phase1 vss vss nmos_lvt l=20n nfin=1
* two inverters each: the gap between the phases, 2-fin pmos for the switch gates
Nphase1_bp phase1_b nor1 vdd vdd pmos_lvt l=20n nfin=1
Nphase1_bn phase1_b nor1 vss vss nmos_lvt l=20n nfin=1
Nphase1_p phase1 phase1_b vdd vdd pmos_lvt l=20n nfin=2
Nphase1_n phase1 phase1_b vss vss nmos_lvt l=20n nfin=1
Nphase2_bp phase2_b nor2 vdd vdd pmos_lvt l=20n nfin=1
Nphase2_bn phase2_b nor2 vss vss nmos_lvt l=20n nfin=1
Nphase2_p phase2 phase2_b vdd vdd pmos_lvt l=20n nfin=2
Nphase2_n phase2 phase2_b vss vss nmos_lvt l=20n nfin=1

* sampling capacitors
* 12.1 fF: sets the fine-0 current near 150 uA at tt
* 1 fin switches: channel charge well under 1% of the sampled charge. Lvt on hold for leakage,
* slvt on swing and rep, which sit near half the supply
Csample1 top1 bottom1 {12.1f*cscale}
Ncharge_top1 top1 phase2_b vdd vdd pmos_rvt l=20n nfin=1
Ncharge_bottom1 bottom1 phase2_b swing vdd pmos_slvt l=20n nfin=1
Ndump_top1 top1 phase1 hold vss nmos_lvt l=20n nfin=1
Ndump_bottom1 bottom1 phase1 rep vss nmos_slvt l=20n nfin=1
Csample2 top2 bottom2 {12.1f*cscale}
Ncharge_top2 top2 phase1_b vdd vdd pmos_rvt l=20n nfin=1
Ncharge_bottom2 bottom2 phase1_b swing vdd pmos_slvt l=20n nfin=1
Ndump_top2 top2 phase2 hold vss nmos_lvt l=20n nfin=1
Ndump_bottom2 bottom2 phase2 rep vss nmos_slvt l=20n nfin=1

* start-up
* With no current the replica swing collapses and hold would climb on leakage alone. While
* source_gate is low Nsense is off and Nstart lifts hold.
* two 1-fin devices in series: a few microamps once running
Nstart_top start_mid vss vdd vdd pmos_rvt l=20n nfin=1
Nstart_bottom start vss start_mid vdd pmos_rvt l=20n nfin=1
* 4 fins slvt: holds start near 50 mV once source_gate is up
Nsense start source_gate vss vss nmos_slvt l=20n nfin=4
* 1 fin rvt: follower into hold, off and with little leakage once running
Nstart vdd start hold vss nmos_rvt l=20n nfin=1

* integrator and filter
* 2 pF: about 3 mV of ripple on hold, loop time constant near 70 ns at tt
Chold hold vss {2p*cscale}
* 10 ns: takes most of the ripple off before the sampling switch
Rsmooth hold smooth {40k*rscale}
Csmooth smooth vss {250f*cscale}
* The filter samples smooth in phase 1 only, so tune holds when ref stops low. Hold rests a
* little off its mean in phase 2, and smooth follows it there.
* 1 fin lvt: low leakage onto tune while the clock is stopped
Nfilter smooth phase1 filter vss nmos_lvt l=20n nfin=1
* 6.2 ns, closed half the time: second pole well above the loop bandwidth
Rfilter filter tune {6.2k*rscale}
* 1 pF: the switch charge moves tune by about 15 uV
Ctune tune vss {1p*cscale}

* mirror gate
* 8 fins each, five in series: one eighth of the copy branch, and a long stack so that the rep
* mirror below copies it closely whatever its drain
Nload_a1 load_a1 bias vdd vdd pmos_rvt l=20n nfin=8
Nload_a2 load_a2 bias load_a1 vdd pmos_rvt l=20n nfin=8
Nload_a3 load_a3 bias load_a2 vdd pmos_rvt l=20n nfin=8
Nload_a4 load_a4 bias load_a3 vdd pmos_rvt l=20n nfin=8
Nload_a5 bias bias load_a4 vdd pmos_rvt l=20n nfin=8
* 8 fins lvt each, three in series: tune near 0.28 V at tt, and the stack keeps the drain at
* bias from moving tune
Ntune bias tune tune_a vss nmos_lvt l=20n nfin=8
Ntune_middle tune_a tune tune_b vss nmos_lvt l=20n nfin=8
Ntune_lower tune_b tune vss vss nmos_lvt l=20n nfin=8

* level of tune for the bottom plates
* The bottom plates dump onto rep, so the charge left on them is set by hold - rep and not by
* hold alone. Rep is a copy of the tune stack at four times its current, and the bottom plates
* draw about 0.6 of the tune current from it on average.
* rep_gate is a copy of bias on a branch of its own, so the rep kicks stay off bias, and as a
* diode node it is not slow at power-up.
* 8 fins lvt each, three in series, on tune: the tune stack again
Ngate_tune rep_gate tune gate_tune_a vss nmos_lvt l=20n nfin=8
Ngate_tune_middle gate_tune_a tune gate_tune_b vss nmos_lvt l=20n nfin=8
Ngate_tune_lower gate_tune_b tune vss vss nmos_lvt l=20n nfin=8
* 8 fins each, five in series: the mirror-gate stack again, diode-connected at rep_gate
Ngate_load1 gate_load1 rep_gate vdd vdd pmos_rvt l=20n nfin=8
Ngate_load2 gate_load2 rep_gate gate_load1 vdd pmos_rvt l=20n nfin=8
Ngate_load3 gate_load3 rep_gate gate_load2 vdd pmos_rvt l=20n nfin=8
Ngate_load4 gate_load4 rep_gate gate_load3 vdd pmos_rvt l=20n nfin=8
Ngate_load5 rep_gate rep_gate gate_load4 vdd pmos_rvt l=20n nfin=8
* 35 fins each, five in series: four tune branches and the bottom-plate charge, less the
* drain difference to bias at tt
Nload_b1 load_b1 rep_gate vdd vdd pmos_rvt l=20n nfin=35
Nload_b2 load_b2 rep_gate load_b1 vdd pmos_rvt l=20n nfin=35
Nload_b3 load_b3 rep_gate load_b2 vdd pmos_rvt l=20n nfin=35
Nload_b4 load_b4 rep_gate load_b3 vdd pmos_rvt l=20n nfin=35
Nload_b5 rep rep_gate load_b4 vdd pmos_rvt l=20n nfin=35
* 32 fins lvt each: four tune stacks
Nrep rep rep rep_a vss nmos_lvt l=20n nfin=32
Nrep_middle rep_a rep rep_b vss nmos_lvt l=20n nfin=32
Nrep_lower rep_b rep vss vss nmos_lvt l=20n nfin=32
* 100 fF: takes the bottom-plate charge with a short kick
Crep_hold rep vss {100f*cscale}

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
Csource_gate source_gate vss {0.15f*cscale}
Ccopy1 copy1 vss {0.15f*cscale}
Ccopy2 copy2 vss {0.15f*cscale}
Ccopy3 copy3 vss {0.15f*cscale}
Ccopy4 copy4 vss {0.15f*cscale}
Cload_a1 load_a1 vss {0.15f*cscale}
Cload_a2 load_a2 vss {0.15f*cscale}
Cload_b1 load_b1 vss {0.15f*cscale}
Cload_b2 load_b2 vss {0.15f*cscale}
Cload_b3 load_b3 vss {0.15f*cscale}
Cload_b4 load_b4 vss {0.15f*cscale}
Cload_a3 load_a3 vss {0.15f*cscale}
Cload_a4 load_a4 vss {0.15f*cscale}
Ccommon common vss {0.15f*cscale}
Csd sd vss {0.15f*cscale}
Cs0 s0 vss {0.15f*cscale}
Cs1 s1 vss {0.15f*cscale}
Cs2 s2 vss {0.15f*cscale}
Cs3 s3 vss {0.15f*cscale}
Cs4 s4 vss {0.15f*cscale}
Cs5 s5 vss {0.15f*cscale}
Cswing swing vss {0.15f*cscale}
Cswing_common swing_common vss {0.15f*cscale}
Csink_common sink_common vss {0.15f*cscale}
Cref_b ref_b vss {0.15f*cscale}
Cnor1_mid nor1_mid vss {0.15f*cscale}
Cnor1 nor1 vss {0.15f*cscale}
Cnor2_mid nor2_mid vss {0.15f*cscale}
Cnor2 nor2 vss {0.15f*cscale}
Cphase1_b phase1_b vss {0.15f*cscale}
Cphase1 phase1 vss {0.15f*cscale}
Cphase2_b phase2_b vss {0.15f*cscale}
Cphase2 phase2 vss {0.15f*cscale}
Ctop1 top1 vss {0.15f*cscale}
Cbottom1 bottom1 vss {0.15f*cscale}
Ctop2 top2 vss {0.15f*cscale}
Cbottom2 bottom2 vss {0.15f*cscale}
Chold_wire hold vss {0.15f*cscale}
Ctune_wire tune vss {0.15f*cscale}
Crep rep vss {0.15f*cscale}
Cquiet_gate quiet_gate vss {0.15f*cscale}
Cquiet1 quiet1 vss {0.15f*cscale}
Cquiet2 quiet2 vss {0.15f*cscale}
Cquiet3 quiet3 vss {0.15f*cscale}
Cquiet4 quiet4 vss {0.15f*cscale}
Cgate_tune_a gate_tune_a vss {0.15f*cscale}
Cgate_tune_b gate_tune_b vss {0.15f*cscale}
Cgate_load1 gate_load1 vss {0.15f*cscale}
Cgate_load2 gate_load2 vss {0.15f*cscale}
Cgate_load3 gate_load3 vss {0.15f*cscale}
Cgate_load4 gate_load4 vss {0.15f*cscale}
Cfilter filter vss {0.15f*cscale}
Csmooth_wire smooth vss {0.15f*cscale}
Crep_gate_wire rep_gate vss {0.15f*cscale}
Crep_a rep_a vss {0.15f*cscale}
Crep_b rep_b vss {0.15f*cscale}
Ctune_a tune_a vss {0.15f*cscale}
Ctune_b tune_b vss {0.15f*cscale}
Cstart_mid start_mid vss {0.15f*cscale}
Cstart start vss {0.15f*cscale}
.ends fine_dac
