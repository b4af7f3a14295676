.subckt prescaler clk out vdd vss

* first toggle flop
* 1 fin in the first stage: it has the whole low phase to settle
Nfirst_logic_up first_top first_q vdd vdd pmos_rvt l=20n nfin=1
* clock devices sit next to the dynamic nodes, so the logic can't share charge with them while the clock holds
Nfirst_clock_up first_input clk first_top vdd pmos_rvt l=20n nfin=1
Nfirst_logic_down first_input first_q vss vss nmos_rvt l=20n nfin=1
* 2 fins on the evaluate paths, which set the clock-to-output delay
Nfirst_precharge first_second clk vdd vdd pmos_rvt l=20n nfin=1
Nfirst_evaluate first_second first_input first_foot vss nmos_rvt l=20n nfin=2
Nfirst_evaluate_clock first_foot clk vss vss nmos_rvt l=20n nfin=2
Nfirst_out_up first_q first_second vdd vdd pmos_rvt l=20n nfin=2
Nfirst_out_clock first_q clk first_out_foot vss nmos_rvt l=20n nfin=2
Nfirst_out_down first_out_foot first_second vss vss nmos_rvt l=20n nfin=2

* clock of the second flop
* 2 fins: four clock gates
Nhalf_up half first_q vdd vdd pmos_rvt l=20n nfin=2
Nhalf_down half first_q vss vss nmos_rvt l=20n nfin=2

* second toggle flop
Nsecond_logic_up second_top second_q vdd vdd pmos_rvt l=20n nfin=1
Nsecond_clock_up second_input half second_top vdd pmos_rvt l=20n nfin=1
Nsecond_logic_down second_input second_q vss vss nmos_rvt l=20n nfin=1
Nsecond_precharge second_second half vdd vdd pmos_rvt l=20n nfin=1
Nsecond_evaluate second_second second_input second_foot vss nmos_rvt l=20n nfin=2
Nsecond_evaluate_clock second_foot half vss vss nmos_rvt l=20n nfin=2
Nsecond_out_up second_q second_second vdd vdd pmos_rvt l=20n nfin=2
Nsecond_out_clock second_q half second_out_foot vss nmos_rvt l=20n nfin=2
Nsecond_out_down second_out_foot second_second vss vss nmos_rvt l=20n nfin=2

* output inverter
* 2 fins: drives the logic input across the block boundary
Nout_up out second_q vdd vdd pmos_rvt l=20n nfin=2
Nout_down out second_q vss vss nmos_rvt l=20n nfin=2

Cfirst_top first_top vss {0.15f*cscale}
Cfirst_input first_input vss {0.15f*cscale}
Cfirst_second first_second vss {0.15f*cscale}
Cfirst_foot first_foot vss {0.15f*cscale}
Cfirst_q first_q vss {0.15f*cscale}
Cfirst_out_foot first_out_foot vss {0.15f*cscale}
Chalf half vss {0.15f*cscale}
Csecond_top second_top vss {0.15f*cscale}
Csecond_input second_input vss {0.15f*cscale}
Csecond_second second_second vss {0.15f*cscale}
Csecond_foot second_foot vss {0.15f*cscale}
Csecond_q second_q vss {0.15f*cscale}
Csecond_out_foot second_out_foot vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
.ends prescaler
