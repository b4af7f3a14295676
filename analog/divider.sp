.subckt divider clk r0 r1 r2 r3 r4 restart out vdd vss

* restart synchroniser, two flops on clk
* 1 fin: static control input
Nsync_first_up sync_top restart vdd vdd pmos_rvt l=20n nfin=1
Nsync_clock_up sync_first clk sync_top vdd pmos_rvt l=20n nfin=1
Nsync_first_down sync_first restart vss vss nmos_rvt l=20n nfin=1
Nsync_precharge sync_second clk vdd vdd pmos_rvt l=20n nfin=1
Nsync_evaluate sync_second sync_first sync_foot vss nmos_rvt l=20n nfin=1
Nsync_evaluate_clock sync_foot clk vss vss nmos_rvt l=20n nfin=1
Nsync_out_up released sync_second vdd vdd pmos_rvt l=20n nfin=1
Nsync_out_clock released clk sync_out_foot vss nmos_rvt l=20n nfin=1
Nsync_out_down sync_out_foot sync_second vss vss nmos_rvt l=20n nfin=1

Nhold_first_up hold_top released vdd vdd pmos_rvt l=20n nfin=1
Nhold_clock_up hold_first clk hold_top vdd pmos_rvt l=20n nfin=1
Nhold_first_down hold_first released vss vss nmos_rvt l=20n nfin=1
Nhold_precharge hold_second clk vdd vdd pmos_rvt l=20n nfin=1
Nhold_evaluate hold_second hold_first hold_foot vss nmos_rvt l=20n nfin=1
Nhold_evaluate_clock hold_foot clk vss vss nmos_rvt l=20n nfin=1
Nhold_out_up hold_enable hold_second vdd vdd pmos_rvt l=20n nfin=1
Nhold_out_clock hold_enable clk hold_out_foot vss nmos_rvt l=20n nfin=1
Nhold_out_down hold_out_foot hold_second vss vss nmos_rvt l=20n nfin=1

* output edge flop, after is high for the input period that follows each output edge
* it runs on the gated clock, so it stays high while the chain is parked
Nafter_first_up after_top out vdd vdd pmos_rvt l=20n nfin=1
Nafter_clock_up after_first clock_chain after_top vdd pmos_rvt l=20n nfin=1
Nafter_first_down after_first out vss vss nmos_rvt l=20n nfin=1
Nafter_precharge after_second clock_chain vdd vdd pmos_rvt l=20n nfin=1
Nafter_evaluate after_second after_first after_foot vss nmos_rvt l=20n nfin=1
Nafter_evaluate_clock after_foot clock_chain vss vss nmos_rvt l=20n nfin=1
Nafter_out_up after_bar after_second vdd vdd pmos_rvt l=20n nfin=1
Nafter_out_clock after_bar clock_chain after_out_foot vss nmos_rvt l=20n nfin=1
Nafter_out_down after_out_foot after_second vss vss nmos_rvt l=20n nfin=1
* 2 fins: the clock gate and the latch enable
Nafter_up after after_bar vdd vdd pmos_rvt l=20n nfin=2
Nafter_down after after_bar vss vss nmos_rvt l=20n nfin=2

* latch enable, latch_open = after or restart
* restart opens the latches directly, so they load the ratio during a power-up restart that ends
* before the clock runs
Nlatch_after_up latch_top after vdd vdd pmos_rvt l=20n nfin=2
Nlatch_restart_up latch_bar restart latch_top vdd pmos_rvt l=20n nfin=2
Nlatch_after_down latch_bar after vss vss nmos_rvt l=20n nfin=1
Nlatch_restart_down latch_bar restart vss vss nmos_rvt l=20n nfin=1
* 2 fins: ten latch devices on each of latch_bar and latch_open
Nlatch_open_up latch_open latch_bar vdd vdd pmos_rvt l=20n nfin=2
Nlatch_open_down latch_open latch_bar vss vss nmos_rvt l=20n nfin=2

* clock gate, clock_chain = clk or (hold_enable and after)
* the chain stops with its clock high one input period after an output edge, with out low, and
* hold_enable changes only while clk is high, so no clock phase is cut short
* 2 fins on the clk devices: the gate is in the clock path of the first cell
Ngate_clock_down gate_bar clk vss vss nmos_rvt l=20n nfin=2
Ngate_hold_down gate_bar hold_enable gate_stack vss nmos_rvt l=20n nfin=1
Ngate_after_down gate_stack after vss vss nmos_rvt l=20n nfin=1
Ngate_hold_up gate_top hold_enable vdd vdd pmos_rvt l=20n nfin=2
Ngate_after_up gate_top after vdd vdd pmos_rvt l=20n nfin=2
Ngate_clock_up gate_bar clk gate_top vdd pmos_rvt l=20n nfin=2
* 3 and 2 fins: the first cell and the output edge flop present twelve clock gates
Nchain_clock_up clock_chain gate_bar vdd vdd pmos_rvt l=20n nfin=3
Nchain_clock_down clock_chain gate_bar vss vss nmos_rvt l=20n nfin=2

* ratio latches, open while latch_open is high
* every cell reads its bit at least one input period after the latches close, so the count of a period
* never mixes old and new bits
* 1 fin: each latch drives one cell input and settles within the open period
Nlatch0_in_up latch0_in_top r0 vdd vdd pmos_rvt l=20n nfin=1
Nlatch0_in_clock_up held0_bar latch_bar latch0_in_top vdd pmos_rvt l=20n nfin=1
Nlatch0_in_clock_down held0_bar latch_open latch0_in_foot vss nmos_rvt l=20n nfin=1
Nlatch0_in_down latch0_in_foot r0 vss vss nmos_rvt l=20n nfin=1
Nlatch0_keep_up latch0_keep_top held0 vdd vdd pmos_rvt l=20n nfin=1
Nlatch0_keep_clock_up held0_bar latch_open latch0_keep_top vdd pmos_rvt l=20n nfin=1
Nlatch0_keep_clock_down held0_bar latch_bar latch0_keep_foot vss nmos_rvt l=20n nfin=1
Nlatch0_keep_down latch0_keep_foot held0 vss vss nmos_rvt l=20n nfin=1
Nlatch0_out_up held0 held0_bar vdd vdd pmos_rvt l=20n nfin=1
Nlatch0_out_down held0 held0_bar vss vss nmos_rvt l=20n nfin=1

Nlatch1_in_up latch1_in_top r1 vdd vdd pmos_rvt l=20n nfin=1
Nlatch1_in_clock_up held1_bar latch_bar latch1_in_top vdd pmos_rvt l=20n nfin=1
Nlatch1_in_clock_down held1_bar latch_open latch1_in_foot vss nmos_rvt l=20n nfin=1
Nlatch1_in_down latch1_in_foot r1 vss vss nmos_rvt l=20n nfin=1
Nlatch1_keep_up latch1_keep_top held1 vdd vdd pmos_rvt l=20n nfin=1
Nlatch1_keep_clock_up held1_bar latch_open latch1_keep_top vdd pmos_rvt l=20n nfin=1
Nlatch1_keep_clock_down held1_bar latch_bar latch1_keep_foot vss nmos_rvt l=20n nfin=1
Nlatch1_keep_down latch1_keep_foot held1 vss vss nmos_rvt l=20n nfin=1
Nlatch1_out_up held1 held1_bar vdd vdd pmos_rvt l=20n nfin=1
Nlatch1_out_down held1 held1_bar vss vss nmos_rvt l=20n nfin=1

Nlatch2_in_up latch2_in_top r2 vdd vdd pmos_rvt l=20n nfin=1
Nlatch2_in_clock_up held2_bar latch_bar latch2_in_top vdd pmos_rvt l=20n nfin=1
Nlatch2_in_clock_down held2_bar latch_open latch2_in_foot vss nmos_rvt l=20n nfin=1
Nlatch2_in_down latch2_in_foot r2 vss vss nmos_rvt l=20n nfin=1
Nlatch2_keep_up latch2_keep_top held2 vdd vdd pmos_rvt l=20n nfin=1
Nlatch2_keep_clock_up held2_bar latch_open latch2_keep_top vdd pmos_rvt l=20n nfin=1
Nlatch2_keep_clock_down held2_bar latch_bar latch2_keep_foot vss nmos_rvt l=20n nfin=1
Nlatch2_keep_down latch2_keep_foot held2 vss vss nmos_rvt l=20n nfin=1
Nlatch2_out_up held2 held2_bar vdd vdd pmos_rvt l=20n nfin=1
Nlatch2_out_down held2 held2_bar vss vss nmos_rvt l=20n nfin=1

Nlatch3_in_up latch3_in_top r3 vdd vdd pmos_rvt l=20n nfin=1
Nlatch3_in_clock_up held3_bar latch_bar latch3_in_top vdd pmos_rvt l=20n nfin=1
Nlatch3_in_clock_down held3_bar latch_open latch3_in_foot vss nmos_rvt l=20n nfin=1
Nlatch3_in_down latch3_in_foot r3 vss vss nmos_rvt l=20n nfin=1
Nlatch3_keep_up latch3_keep_top held3 vdd vdd pmos_rvt l=20n nfin=1
Nlatch3_keep_clock_up held3_bar latch_open latch3_keep_top vdd pmos_rvt l=20n nfin=1
Nlatch3_keep_clock_down held3_bar latch_bar latch3_keep_foot vss nmos_rvt l=20n nfin=1
Nlatch3_keep_down latch3_keep_foot held3 vss vss nmos_rvt l=20n nfin=1
Nlatch3_out_up held3 held3_bar vdd vdd pmos_rvt l=20n nfin=1
Nlatch3_out_down held3 held3_bar vss vss nmos_rvt l=20n nfin=1

* held4_bar is the short-range flag, high for ratios below 16
Nlatch4_in_up latch4_in_top r4 vdd vdd pmos_rvt l=20n nfin=1
Nlatch4_in_clock_up held4_bar latch_bar latch4_in_top vdd pmos_rvt l=20n nfin=1
Nlatch4_in_clock_down held4_bar latch_open latch4_in_foot vss nmos_rvt l=20n nfin=1
Nlatch4_in_down latch4_in_foot r4 vss vss nmos_rvt l=20n nfin=1
Nlatch4_keep_up latch4_keep_top held4 vdd vdd pmos_rvt l=20n nfin=1
Nlatch4_keep_clock_up held4_bar latch_open latch4_keep_top vdd pmos_rvt l=20n nfin=1
Nlatch4_keep_clock_down held4_bar latch_bar latch4_keep_foot vss nmos_rvt l=20n nfin=1
Nlatch4_keep_down latch4_keep_foot held4 vss vss nmos_rvt l=20n nfin=1
Nlatch4_out_up held4 held4_bar vdd vdd pmos_rvt l=20n nfin=1
Nlatch4_out_down held4 held4_bar vss vss nmos_rvt l=20n nfin=1

* divide-by-2/3 chain, output taken from the first modout
Xcell0 clock_chain held0 mod0 stage0 out vdd vss div23
Xcell1 stage0 held1 mod1 stage1 mod0 vdd vss div23
Xcell2 stage1 held2 mod2 stage2 mod1 vdd vss div23
Xcell3 clock3 held3 vdd stage3 end3 vdd vss div23

* range extension, mod2 = end3 or held4_bar
* 1 fin: the modulus path has a whole input period
Nextend_up_end extend_top end3 vdd vdd pmos_rvt l=20n nfin=1
Nextend_up_short extend_bar held4_bar extend_top vdd pmos_rvt l=20n nfin=1
Nextend_down_end extend_bar end3 vss vss nmos_rvt l=20n nfin=1
Nextend_down_short extend_bar held4_bar vss vss nmos_rvt l=20n nfin=1
Nextend_out_up mod2 extend_bar vdd vdd pmos_rvt l=20n nfin=1
Nextend_out_down mod2 extend_bar vss vss nmos_rvt l=20n nfin=1

* parked last cell, clock3 = stage2 or (park and stage3)
* below ratio 16 the last cell stops in the state it has one input period after an output edge at
* ratio 16 (stage3 high), so the first period after a change to 16 is a full one
* park follows the short-range flag only while stage2 is high, which holds clock3 high through the
* change, because the ratio latches open before stage2 rises and would otherwise cut a clock pulse
* 1 fin: cell 3 runs at an eighth of the input rate or slower
Npark_bar_up stage2_bar stage2 vdd vdd pmos_rvt l=20n nfin=1
Npark_bar_down stage2_bar stage2 vss vss nmos_rvt l=20n nfin=1
Npark_in_up park_in_top held4_bar vdd vdd pmos_rvt l=20n nfin=1
Npark_in_clock_up park_bar stage2_bar park_in_top vdd pmos_rvt l=20n nfin=1
Npark_in_clock_down park_bar stage2 park_in_foot vss nmos_rvt l=20n nfin=1
Npark_in_down park_in_foot held4_bar vss vss nmos_rvt l=20n nfin=1
Npark_keep_up park_keep_top park vdd vdd pmos_rvt l=20n nfin=1
Npark_keep_clock_up park_bar stage2 park_keep_top vdd pmos_rvt l=20n nfin=1
Npark_keep_clock_down park_bar stage2_bar park_keep_foot vss nmos_rvt l=20n nfin=1
Npark_keep_down park_keep_foot park vss vss nmos_rvt l=20n nfin=1
Npark_out_up park park_bar vdd vdd pmos_rvt l=20n nfin=1
Npark_out_down park park_bar vss vss nmos_rvt l=20n nfin=1

Nclock3_stage_down clock3_bar stage2 vss vss nmos_rvt l=20n nfin=1
Nclock3_park_down clock3_bar park clock3_stack vss nmos_rvt l=20n nfin=1
Nclock3_stage3_down clock3_stack stage3 vss vss nmos_rvt l=20n nfin=1
Nclock3_park_up clock3_top park vdd vdd pmos_rvt l=20n nfin=1
Nclock3_stage3_up clock3_top stage3 vdd vdd pmos_rvt l=20n nfin=1
Nclock3_stage_up clock3_bar stage2 clock3_top vdd pmos_rvt l=20n nfin=1
* 2 fins: eight clock gates of the last cell
Nclock3_up clock3 clock3_bar vdd vdd pmos_rvt l=20n nfin=2
Nclock3_down clock3 clock3_bar vss vss nmos_rvt l=20n nfin=2

Csync_top sync_top vss {0.15f*cscale}
Csync_first sync_first vss {0.15f*cscale}
Csync_second sync_second vss {0.15f*cscale}
Csync_foot sync_foot vss {0.15f*cscale}
Csync_out_foot sync_out_foot vss {0.15f*cscale}
Creleased released vss {0.15f*cscale}
Chold_top hold_top vss {0.15f*cscale}
Chold_first hold_first vss {0.15f*cscale}
Chold_second hold_second vss {0.15f*cscale}
Chold_foot hold_foot vss {0.15f*cscale}
Chold_out_foot hold_out_foot vss {0.15f*cscale}
Chold_enable hold_enable vss {0.15f*cscale}
Cafter_top after_top vss {0.15f*cscale}
Cafter_first after_first vss {0.15f*cscale}
Cafter_second after_second vss {0.15f*cscale}
Cafter_foot after_foot vss {0.15f*cscale}
Cafter_out_foot after_out_foot vss {0.15f*cscale}
Cafter_bar after_bar vss {0.15f*cscale}
Cafter after vss {0.15f*cscale}
Clatch_top latch_top vss {0.15f*cscale}
Clatch_bar latch_bar vss {0.15f*cscale}
Clatch_open latch_open vss {0.15f*cscale}
Cgate_bar gate_bar vss {0.15f*cscale}
Cgate_stack gate_stack vss {0.15f*cscale}
Cgate_top gate_top vss {0.15f*cscale}
Cclock_chain clock_chain vss {0.15f*cscale}
Cheld0 held0 vss {0.15f*cscale}
Cheld0_bar held0_bar vss {0.15f*cscale}
Cheld1 held1 vss {0.15f*cscale}
Cheld1_bar held1_bar vss {0.15f*cscale}
Cheld2 held2 vss {0.15f*cscale}
Cheld2_bar held2_bar vss {0.15f*cscale}
Cheld3 held3 vss {0.15f*cscale}
Cheld3_bar held3_bar vss {0.15f*cscale}
Cheld4 held4 vss {0.15f*cscale}
Cheld4_bar held4_bar vss {0.15f*cscale}
Cmod2 mod2 vss {0.15f*cscale}
Cextend_top extend_top vss {0.15f*cscale}
Cextend_bar extend_bar vss {0.15f*cscale}
Cstage2_bar stage2_bar vss {0.15f*cscale}
Cpark_bar park_bar vss {0.15f*cscale}
Cpark park vss {0.15f*cscale}
Cclock3_bar clock3_bar vss {0.15f*cscale}
Cclock3_stack clock3_stack vss {0.15f*cscale}
Cclock3_top clock3_top vss {0.15f*cscale}
Cclock3 clock3 vss {0.15f*cscale}
Clatch0_in_foot latch0_in_foot vss {0.15f*cscale}
Clatch0_in_top latch0_in_top vss {0.15f*cscale}
Clatch0_keep_foot latch0_keep_foot vss {0.15f*cscale}
Clatch0_keep_top latch0_keep_top vss {0.15f*cscale}
Clatch1_in_foot latch1_in_foot vss {0.15f*cscale}
Clatch1_in_top latch1_in_top vss {0.15f*cscale}
Clatch1_keep_foot latch1_keep_foot vss {0.15f*cscale}
Clatch1_keep_top latch1_keep_top vss {0.15f*cscale}
Clatch2_in_foot latch2_in_foot vss {0.15f*cscale}
Clatch2_in_top latch2_in_top vss {0.15f*cscale}
Clatch2_keep_foot latch2_keep_foot vss {0.15f*cscale}
Clatch2_keep_top latch2_keep_top vss {0.15f*cscale}
Clatch3_in_foot latch3_in_foot vss {0.15f*cscale}
Clatch3_in_top latch3_in_top vss {0.15f*cscale}
Clatch3_keep_foot latch3_keep_foot vss {0.15f*cscale}
Clatch3_keep_top latch3_keep_top vss {0.15f*cscale}
Clatch4_in_foot latch4_in_foot vss {0.15f*cscale}
Clatch4_in_top latch4_in_top vss {0.15f*cscale}
Clatch4_keep_foot latch4_keep_foot vss {0.15f*cscale}
Clatch4_keep_top latch4_keep_top vss {0.15f*cscale}
Cpark_in_foot park_in_foot vss {0.15f*cscale}
Cpark_in_top park_in_top vss {0.15f*cscale}
Cpark_keep_foot park_keep_foot vss {0.15f*cscale}
Cpark_keep_top park_keep_top vss {0.15f*cscale}
.ends divider
