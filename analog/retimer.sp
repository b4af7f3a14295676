.subckt retimer d c0 c2 c4 c6 c8 c10 c12 c14 s0 s1 s2 s3 s4 s5 s6 s7 out vdd vss

* phase loads
* every phase input drives one inverter and one select branch, so all eight see the same load
* the retiming flops run on the falling edges of c8 and c0, where they have half a period of margin
* 2 fins: the two real inverters clock two flops each, the dummies match them
Nload0_up clock_middle c0 vdd vdd pmos_rvt l=20n nfin=2
Nload0_down clock_middle c0 vss vss nmos_rvt l=20n nfin=2
Nload8_up clock_launch c8 vdd vdd pmos_rvt l=20n nfin=2
Nload8_down clock_launch c8 vss vss nmos_rvt l=20n nfin=2
Nload2_up dummy2 c2 vdd vdd pmos_rvt l=20n nfin=2
Nload2_down dummy2 c2 vss vss nmos_rvt l=20n nfin=2
Nload4_up dummy4 c4 vdd vdd pmos_rvt l=20n nfin=2
Nload4_down dummy4 c4 vss vss nmos_rvt l=20n nfin=2
Nload6_up dummy6 c6 vdd vdd pmos_rvt l=20n nfin=2
Nload6_down dummy6 c6 vss vss nmos_rvt l=20n nfin=2
Nload10_up dummy10 c10 vdd vdd pmos_rvt l=20n nfin=2
Nload10_down dummy10 c10 vss vss nmos_rvt l=20n nfin=2
Nload12_up dummy12 c12 vdd vdd pmos_rvt l=20n nfin=2
Nload12_down dummy12 c12 vss vss nmos_rvt l=20n nfin=2
Nload14_up dummy14 c14 vdd vdd pmos_rvt l=20n nfin=2
Nload14_down dummy14 c14 vss vss nmos_rvt l=20n nfin=2

* d retimed at c0 time, inverted
* 1 fin in the first stages, 2 fins on the evaluate and output paths, as in the divider cells
Nlaunch_logic_up launch_top d vdd vdd pmos_rvt l=20n nfin=1
Nlaunch_clock_up launch_input clock_launch launch_top vdd pmos_rvt l=20n nfin=1
Nlaunch_logic_down launch_input d vss vss nmos_rvt l=20n nfin=1
Nlaunch_precharge launch_second clock_launch vdd vdd pmos_rvt l=20n nfin=1
Nlaunch_evaluate launch_second launch_input launch_foot vss nmos_rvt l=20n nfin=2
Nlaunch_evaluate_clock launch_foot clock_launch vss vss nmos_rvt l=20n nfin=2
Nlaunch_out_up launch_bar launch_second vdd vdd pmos_rvt l=20n nfin=2
Nlaunch_out_clock launch_bar clock_launch launch_out_foot vss nmos_rvt l=20n nfin=2
Nlaunch_out_down launch_out_foot launch_second vss vss nmos_rvt l=20n nfin=2

* data for the early selects, half a period later at c8 time
Nmiddle_logic_up middle_top launch_bar vdd vdd pmos_rvt l=20n nfin=1
Nmiddle_clock_up middle_input clock_middle middle_top vdd pmos_rvt l=20n nfin=1
Nmiddle_logic_down middle_input launch_bar vss vss nmos_rvt l=20n nfin=1
Nmiddle_precharge middle_second clock_middle vdd vdd pmos_rvt l=20n nfin=1
Nmiddle_evaluate middle_second middle_input middle_foot vss nmos_rvt l=20n nfin=2
Nmiddle_evaluate_clock middle_foot clock_middle vss vss nmos_rvt l=20n nfin=2
Nmiddle_out_up early_data middle_second vdd vdd pmos_rvt l=20n nfin=2
Nmiddle_out_clock early_data clock_middle middle_out_foot vss nmos_rvt l=20n nfin=2
Nmiddle_out_down middle_out_foot middle_second vss vss nmos_rvt l=20n nfin=2

* data for the late selects, one period after launch
Nlate_logic_up late_top launch_bar vdd vdd pmos_rvt l=20n nfin=1
Nlate_clock_up late_input clock_launch late_top vdd pmos_rvt l=20n nfin=1
Nlate_logic_down late_input launch_bar vss vss nmos_rvt l=20n nfin=1
Nlate_precharge late_second clock_launch vdd vdd pmos_rvt l=20n nfin=1
Nlate_evaluate late_second late_input late_foot vss nmos_rvt l=20n nfin=2
Nlate_evaluate_clock late_foot clock_launch vss vss nmos_rvt l=20n nfin=2
Nlate_out_up late_data late_second vdd vdd pmos_rvt l=20n nfin=2
Nlate_out_clock late_data clock_launch late_out_foot vss nmos_rvt l=20n nfin=2
Nlate_out_down late_out_foot late_second vss vss nmos_rvt l=20n nfin=2

* group decode, early group when s4 to s7 are all low
* 1 fin: static select path
Nearly_up_s4 early_top1 s4 vdd vdd pmos_rvt l=20n nfin=1
Nearly_up_s5 early_top2 s5 early_top1 vdd pmos_rvt l=20n nfin=1
Nearly_up_s6 early_top3 s6 early_top2 vdd pmos_rvt l=20n nfin=1
Nearly_up_s7 early_group s7 early_top3 vdd pmos_rvt l=20n nfin=1
Nearly_down_s4 early_group s4 vss vss nmos_rvt l=20n nfin=1
Nearly_down_s5 early_group s5 vss vss nmos_rvt l=20n nfin=1
Nearly_down_s6 early_group s6 vss vss nmos_rvt l=20n nfin=1
Nearly_down_s7 early_group s7 vss vss nmos_rvt l=20n nfin=1
Nlate_up late_group early_group vdd vdd pmos_rvt l=20n nfin=1
Nlate_down late_group early_group vss vss nmos_rvt l=20n nfin=1

* data select, inverted
* 1 fin: the data has half a period of margin on both sides
Ndata_up_early data_top early_group vdd vdd pmos_rvt l=20n nfin=1
Ndata_up_early_data data_top early_data vdd vdd pmos_rvt l=20n nfin=1
Ndata_up_late data_bar late_group data_top vdd pmos_rvt l=20n nfin=1
Ndata_up_late_data data_bar late_data data_top vdd pmos_rvt l=20n nfin=1
Ndata_down_early data_bar early_group data_stack1 vss nmos_rvt l=20n nfin=1
Ndata_down_early_data data_stack1 early_data vss vss nmos_rvt l=20n nfin=1
Ndata_down_late data_bar late_group data_stack2 vss nmos_rvt l=20n nfin=1
Ndata_down_late_data data_stack2 late_data vss vss nmos_rvt l=20n nfin=1

* phase select, eight identical tristate branches onto one node
* enables at the rails and phase devices at the shared node, so every branch gives the same path
* 1 fin: select complements are static
Nselect0_inv_up select0_bar s0 vdd vdd pmos_rvt l=20n nfin=1
Nselect0_inv_down select0_bar s0 vss vss nmos_rvt l=20n nfin=1
Nselect1_inv_up select1_bar s1 vdd vdd pmos_rvt l=20n nfin=1
Nselect1_inv_down select1_bar s1 vss vss nmos_rvt l=20n nfin=1
Nselect2_inv_up select2_bar s2 vdd vdd pmos_rvt l=20n nfin=1
Nselect2_inv_down select2_bar s2 vss vss nmos_rvt l=20n nfin=1
Nselect3_inv_up select3_bar s3 vdd vdd pmos_rvt l=20n nfin=1
Nselect3_inv_down select3_bar s3 vss vss nmos_rvt l=20n nfin=1
Nselect4_inv_up select4_bar s4 vdd vdd pmos_rvt l=20n nfin=1
Nselect4_inv_down select4_bar s4 vss vss nmos_rvt l=20n nfin=1
Nselect5_inv_up select5_bar s5 vdd vdd pmos_rvt l=20n nfin=1
Nselect5_inv_down select5_bar s5 vss vss nmos_rvt l=20n nfin=1
Nselect6_inv_up select6_bar s6 vdd vdd pmos_rvt l=20n nfin=1
Nselect6_inv_down select6_bar s6 vss vss nmos_rvt l=20n nfin=1
Nselect7_inv_up select7_bar s7 vdd vdd pmos_rvt l=20n nfin=1
Nselect7_inv_down select7_bar s7 vss vss nmos_rvt l=20n nfin=1
* 2 fins: the branch sets the edge into the stop flop
Nbranch0_enable_up branch0_top select0_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch0_up phase_bar c0 branch0_top vdd pmos_rvt l=20n nfin=2
Nbranch0_down phase_bar c0 branch0_foot vss nmos_rvt l=20n nfin=2
Nbranch0_enable_down branch0_foot s0 vss vss nmos_rvt l=20n nfin=2
Nbranch1_enable_up branch1_top select1_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch1_up phase_bar c2 branch1_top vdd pmos_rvt l=20n nfin=2
Nbranch1_down phase_bar c2 branch1_foot vss nmos_rvt l=20n nfin=2
Nbranch1_enable_down branch1_foot s1 vss vss nmos_rvt l=20n nfin=2
Nbranch2_enable_up branch2_top select2_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch2_up phase_bar c4 branch2_top vdd pmos_rvt l=20n nfin=2
Nbranch2_down phase_bar c4 branch2_foot vss nmos_rvt l=20n nfin=2
Nbranch2_enable_down branch2_foot s2 vss vss nmos_rvt l=20n nfin=2
Nbranch3_enable_up branch3_top select3_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch3_up phase_bar c6 branch3_top vdd pmos_rvt l=20n nfin=2
Nbranch3_down phase_bar c6 branch3_foot vss nmos_rvt l=20n nfin=2
Nbranch3_enable_down branch3_foot s3 vss vss nmos_rvt l=20n nfin=2
Nbranch4_enable_up branch4_top select4_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch4_up phase_bar c8 branch4_top vdd pmos_rvt l=20n nfin=2
Nbranch4_down phase_bar c8 branch4_foot vss nmos_rvt l=20n nfin=2
Nbranch4_enable_down branch4_foot s4 vss vss nmos_rvt l=20n nfin=2
Nbranch5_enable_up branch5_top select5_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch5_up phase_bar c10 branch5_top vdd pmos_rvt l=20n nfin=2
Nbranch5_down phase_bar c10 branch5_foot vss nmos_rvt l=20n nfin=2
Nbranch5_enable_down branch5_foot s5 vss vss nmos_rvt l=20n nfin=2
Nbranch6_enable_up branch6_top select6_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch6_up phase_bar c12 branch6_top vdd pmos_rvt l=20n nfin=2
Nbranch6_down phase_bar c12 branch6_foot vss nmos_rvt l=20n nfin=2
Nbranch6_enable_down branch6_foot s6 vss vss nmos_rvt l=20n nfin=2
Nbranch7_enable_up branch7_top select7_bar vdd vdd pmos_rvt l=20n nfin=2
Nbranch7_up phase_bar c14 branch7_top vdd pmos_rvt l=20n nfin=2
Nbranch7_down phase_bar c14 branch7_foot vss nmos_rvt l=20n nfin=2
Nbranch7_enable_down branch7_foot s7 vss vss nmos_rvt l=20n nfin=2
* 2 fins: four clock gates of the stop flop
Nphase_inv_up stop_clock phase_bar vdd vdd pmos_rvt l=20n nfin=2
Nphase_inv_down stop_clock phase_bar vss vss nmos_rvt l=20n nfin=2

* stop flop on the selected phase, output buffer
Nstop_logic_up stop_top data_bar vdd vdd pmos_rvt l=20n nfin=1
Nstop_clock_up stop_input stop_clock stop_top vdd pmos_rvt l=20n nfin=1
Nstop_logic_down stop_input data_bar vss vss nmos_rvt l=20n nfin=1
Nstop_precharge stop_second stop_clock vdd vdd pmos_rvt l=20n nfin=1
Nstop_evaluate stop_second stop_input stop_foot vss nmos_rvt l=20n nfin=2
Nstop_evaluate_clock stop_foot stop_clock vss vss nmos_rvt l=20n nfin=2
Nstop_out_up stop_q stop_second vdd vdd pmos_rvt l=20n nfin=2
Nstop_out_clock stop_q stop_clock stop_out_foot vss nmos_rvt l=20n nfin=2
Nstop_out_down stop_out_foot stop_second vss vss nmos_rvt l=20n nfin=2
* 2 and 4 fins: the stop line clocks sixteen flops of the tdc
Nbuffer_up stop_bar stop_q vdd vdd pmos_rvt l=20n nfin=2
Nbuffer_down stop_bar stop_q vss vss nmos_rvt l=20n nfin=2
Nout_up out stop_bar vdd vdd pmos_rvt l=20n nfin=4
Nout_down out stop_bar vss vss nmos_rvt l=20n nfin=4

Cclock_middle clock_middle vss {0.15f*cscale}
Cclock_launch clock_launch vss {0.15f*cscale}
Cdummy2 dummy2 vss {0.15f*cscale}
Cdummy4 dummy4 vss {0.15f*cscale}
Cdummy6 dummy6 vss {0.15f*cscale}
Cdummy10 dummy10 vss {0.15f*cscale}
Cdummy12 dummy12 vss {0.15f*cscale}
Cdummy14 dummy14 vss {0.15f*cscale}
Claunch_top launch_top vss {0.15f*cscale}
Claunch_input launch_input vss {0.15f*cscale}
Claunch_second launch_second vss {0.15f*cscale}
Claunch_foot launch_foot vss {0.15f*cscale}
Claunch_bar launch_bar vss {0.15f*cscale}
Claunch_out_foot launch_out_foot vss {0.15f*cscale}
Cmiddle_top middle_top vss {0.15f*cscale}
Cmiddle_input middle_input vss {0.15f*cscale}
Cmiddle_second middle_second vss {0.15f*cscale}
Cmiddle_foot middle_foot vss {0.15f*cscale}
Cearly_data early_data vss {0.15f*cscale}
Cmiddle_out_foot middle_out_foot vss {0.15f*cscale}
Clate_top late_top vss {0.15f*cscale}
Clate_input late_input vss {0.15f*cscale}
Clate_second late_second vss {0.15f*cscale}
Clate_foot late_foot vss {0.15f*cscale}
Clate_data late_data vss {0.15f*cscale}
Clate_out_foot late_out_foot vss {0.15f*cscale}
Cearly_top1 early_top1 vss {0.15f*cscale}
Cearly_top2 early_top2 vss {0.15f*cscale}
Cearly_top3 early_top3 vss {0.15f*cscale}
Cearly_group early_group vss {0.15f*cscale}
Clate_group late_group vss {0.15f*cscale}
Cdata_top data_top vss {0.15f*cscale}
Cdata_bar data_bar vss {0.15f*cscale}
Cdata_stack1 data_stack1 vss {0.15f*cscale}
Cdata_stack2 data_stack2 vss {0.15f*cscale}
Cselect0_bar select0_bar vss {0.15f*cscale}
Cselect1_bar select1_bar vss {0.15f*cscale}
Cselect2_bar select2_bar vss {0.15f*cscale}
Cselect3_bar select3_bar vss {0.15f*cscale}
Cselect4_bar select4_bar vss {0.15f*cscale}
Cselect5_bar select5_bar vss {0.15f*cscale}
Cselect6_bar select6_bar vss {0.15f*cscale}
Cselect7_bar select7_bar vss {0.15f*cscale}
Cbranch0_top branch0_top vss {0.15f*cscale}
Cbranch0_foot branch0_foot vss {0.15f*cscale}
Cbranch1_top branch1_top vss {0.15f*cscale}
Cbranch1_foot branch1_foot vss {0.15f*cscale}
Cbranch2_top branch2_top vss {0.15f*cscale}
Cbranch2_foot branch2_foot vss {0.15f*cscale}
Cbranch3_top branch3_top vss {0.15f*cscale}
Cbranch3_foot branch3_foot vss {0.15f*cscale}
Cbranch4_top branch4_top vss {0.15f*cscale}
Cbranch4_foot branch4_foot vss {0.15f*cscale}
Cbranch5_top branch5_top vss {0.15f*cscale}
Cbranch5_foot branch5_foot vss {0.15f*cscale}
Cbranch6_top branch6_top vss {0.15f*cscale}
Cbranch6_foot branch6_foot vss {0.15f*cscale}
Cbranch7_top branch7_top vss {0.15f*cscale}
Cbranch7_foot branch7_foot vss {0.15f*cscale}
Cphase_bar phase_bar vss {0.15f*cscale}
Cstop_clock stop_clock vss {0.15f*cscale}
Cstop_top stop_top vss {0.15f*cscale}
Cstop_input stop_input vss {0.15f*cscale}
Cstop_second stop_second vss {0.15f*cscale}
Cstop_foot stop_foot vss {0.15f*cscale}
Cstop_q stop_q vss {0.15f*cscale}
Cstop_out_foot stop_out_foot vss {0.15f*cscale}
Cstop_bar stop_bar vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
.ends retimer
