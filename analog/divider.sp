.subckt divider clk r0 r1 r2 r3 r4 restart out vdd vss

* restart sampled on clk
* 1 fin: static control input
Nrestart_inv_up restart_bar restart vdd vdd pmos_rvt l=20n nfin=1
Nrestart_inv_down restart_bar restart vss vss nmos_rvt l=20n nfin=1
Nsync_first_up sync_top restart_bar vdd vdd pmos_rvt l=20n nfin=1
Nsync_clock_up sync_first clk sync_top vdd pmos_rvt l=20n nfin=1
Nsync_first_down sync_first restart_bar vss vss nmos_rvt l=20n nfin=1
Nsync_precharge sync_second clk vdd vdd pmos_rvt l=20n nfin=1
Nsync_evaluate sync_second sync_first sync_foot vss nmos_rvt l=20n nfin=1
Nsync_evaluate_clock sync_foot clk vss vss nmos_rvt l=20n nfin=1
Nsync_out_up hold_enable sync_second vdd vdd pmos_rvt l=20n nfin=1
Nsync_out_clock hold_enable clk sync_out_foot vss nmos_rvt l=20n nfin=1
Nsync_out_down sync_out_foot sync_second vss vss nmos_rvt l=20n nfin=1

* clock gate, clock_chain = clk or (hold_enable and out and end3)
* the chain stops with its clock high just after an output edge, and hold_enable changes only while clk is high, so no clock phase is cut short
* 2 fins on the clk devices: the gate is in the clock path of the first cell
Ngate_clock_down gate_bar clk vss vss nmos_rvt l=20n nfin=2
Ngate_hold_down gate_bar hold_enable gate_stack1 vss nmos_rvt l=20n nfin=1
Ngate_out_down gate_stack1 out gate_stack2 vss nmos_rvt l=20n nfin=1
Ngate_end_down gate_stack2 end3 vss vss nmos_rvt l=20n nfin=1
Ngate_hold_up gate_top hold_enable vdd vdd pmos_rvt l=20n nfin=2
Ngate_out_up gate_top out vdd vdd pmos_rvt l=20n nfin=2
Ngate_end_up gate_top end3 vdd vdd pmos_rvt l=20n nfin=2
Ngate_clock_up gate_bar clk gate_top vdd pmos_rvt l=20n nfin=2
* 3 and 2 fins: the first cell presents eight clock gates
Nchain_clock_up clock_chain gate_bar vdd vdd pmos_rvt l=20n nfin=3
Nchain_clock_down clock_chain gate_bar vss vss nmos_rvt l=20n nfin=2

* divide-by-2/3 chain, output taken from the first modout
Xcell0 clock_chain r0 mod0 stage0 out vdd vss div23
Xcell1 stage0 r1 mod1 stage1 mod0 vdd vss div23
Xcell2 stage1 r2 mod2 stage2 mod1 vdd vss div23
Xcell3 stage2 r3 vdd stage3 end3 vdd vss div23

* range extension, mod2 = end3 or not r4
* 1 fin: the modulus path has a whole input period
Nextend_inv_up r4_bar r4 vdd vdd pmos_rvt l=20n nfin=1
Nextend_inv_down r4_bar r4 vss vss nmos_rvt l=20n nfin=1
Nextend_up_end extend_top end3 vdd vdd pmos_rvt l=20n nfin=1
Nextend_up_r4 extend_bar r4_bar extend_top vdd pmos_rvt l=20n nfin=1
Nextend_down_end extend_bar end3 vss vss nmos_rvt l=20n nfin=1
Nextend_down_r4 extend_bar r4_bar vss vss nmos_rvt l=20n nfin=1
Nextend_out_up mod2 extend_bar vdd vdd pmos_rvt l=20n nfin=1
Nextend_out_down mod2 extend_bar vss vss nmos_rvt l=20n nfin=1

Crestart_bar restart_bar vss {0.15f*cscale}
Csync_top sync_top vss {0.15f*cscale}
Csync_first sync_first vss {0.15f*cscale}
Csync_second sync_second vss {0.15f*cscale}
Csync_foot sync_foot vss {0.15f*cscale}
Chold_enable hold_enable vss {0.15f*cscale}
Csync_out_foot sync_out_foot vss {0.15f*cscale}
Cgate_bar gate_bar vss {0.15f*cscale}
Cgate_stack1 gate_stack1 vss {0.15f*cscale}
Cgate_stack2 gate_stack2 vss {0.15f*cscale}
Cgate_top gate_top vss {0.15f*cscale}
Cclock_chain clock_chain vss {0.15f*cscale}
Cmod2 mod2 vss {0.15f*cscale}
Cr4_bar r4_bar vss {0.15f*cscale}
Cextend_top extend_top vss {0.15f*cscale}
Cextend_bar extend_bar vss {0.15f*cscale}
.ends divider
