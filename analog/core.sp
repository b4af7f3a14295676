.subckt core ref_pin dac_ref band0_n band1_n band2_n band3_n fine0_n fine1_n fine2_n fine3_n fine4_n fine5_n
+ dither_n trim0_0_n trim0_1_n trim0_2_n trim0_3_n trim0_4_n trim0_5_n trim1_0_n trim1_1_n trim1_2_n
+ trim1_3_n trim1_4_n trim1_5_n trim2_0_n trim2_1_n trim2_2_n trim2_3_n trim2_4_n trim2_5_n
+ trim3_0_n trim3_1_n trim3_2_n trim3_3_n trim3_4_n trim3_5_n gate0_n gate1_n gate2_n gate3_n
+ gate4_n gate5_n gate6_n gate7_n chop_n cmp_en_n rsel0_n rsel1_n rsel2_n rsel3_n rsel4_n rsel5_n
+ rsel6_n rsel7_n ratio0_n ratio1_n ratio2_n ratio3_n ratio4_n restart_n ref_clk sd_clk stop tdc0
+ tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 cmp0 cmp1 cmp2
+ cmp3 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12
+ phase13 phase14 phase15 vdd_ring vdd_sub vdd_cmp vdd_path vdd_div vdd_tdc vss

* clocking; the fine DAC's switched capacitor takes a buffered copy of the 250 MHz reference on
* dac_ref, apart from the TDC's on ref_pin. In use both come from the one reference; the benches
* keep dac_ref running while they hold the TDC's reference.
xclocking band0_n band1_n band2_n band3_n fine0_n fine1_n fine2_n fine3_n fine4_n fine5_n dither_n
+ trim0_0_n trim0_1_n trim0_2_n trim0_3_n trim0_4_n trim0_5_n trim1_0_n trim1_1_n trim1_2_n
+ trim1_3_n trim1_4_n trim1_5_n trim2_0_n trim2_1_n trim2_2_n trim2_3_n trim2_4_n trim2_5_n
+ trim3_0_n trim3_1_n trim3_2_n trim3_3_n trim3_4_n trim3_5_n gate0_n gate1_n gate2_n gate3_n
+ gate4_n gate5_n gate6_n gate7_n chop_n cmp_en_n rsel0_n rsel1_n rsel2_n rsel3_n rsel4_n rsel5_n
+ rsel6_n rsel7_n ratio0_n ratio1_n ratio2_n ratio3_n ratio4_n restart_n dac_ref sd_clk stop chop cmp_en r6 r8 r10 r12
+ c6 c8 c10 c12 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10
+ phase11 phase12 phase13 phase14 phase15 vdd_ring vdd_sub vdd_path vdd_div vdd_tdc vss clocking

* vernier comparators, replica against the matched main phase
xcmp0 r6 c6 chop cmp_en cmp0 vdd_cmp vss bb_comparator
xcmp1 r8 c8 chop cmp_en cmp1 vdd_cmp vss bb_comparator
xcmp2 r10 c10 chop cmp_en cmp2 vdd_cmp vss bb_comparator
xcmp3 r12 c12 chop cmp_en cmp3 vdd_cmp vss bb_comparator

* reference and tdc
xref ref_pin ref_clk vdd_tdc vss ref_buffer
xtdc ref_clk stop tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 vdd_tdc vss tdc
.ends core
