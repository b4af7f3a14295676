switch from fallback back to sixteen phases on the clocking deck

.param t_end=7n
.include header.spice
.include cells.spice
.include sources.spice

* supply
vsupply supply 0 pwl(0 0 100p {vdd})

* oscillator, sub line, phase paths, divider and retimer
xcore band0_n band1_n band2_n band3_n fine0_n fine1_n fine2_n fine3_n fine4_n fine5_n dither_n
+ trim0_0_n trim0_1_n trim0_2_n trim0_3_n trim0_4_n trim0_5_n trim1_0_n trim1_1_n trim1_2_n
+ trim1_3_n trim1_4_n trim1_5_n trim2_0_n trim2_1_n trim2_2_n trim2_3_n trim2_4_n trim2_5_n
+ trim3_0_n trim3_1_n trim3_2_n trim3_3_n trim3_4_n trim3_5_n gate0_n gate1_n gate2_n gate3_n
+ gate4_n gate5_n gate6_n gate7_n chop_n cmp_en_n rsel0_n rsel1_n rsel2_n rsel3_n rsel4_n rsel5_n
+ rsel6_n rsel7_n ratio0_n ratio1_n ratio2_n ratio3_n ratio4_n restart_n sd_clk stop chop cmp_en
+ r6 r8 r10 r12 c6 c8 c10 c12 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8
+ phase9 phase10 phase11 phase12 phase13 phase14 phase15 supply supply supply supply supply 0
+ clocking

* receiver samplers, data held just above its threshold
rdata_top supply data_p {5k*rscale}
rdata_bottom data_p 0 {5k*rscale}
rdata_ref_top supply data_n {5.1k*rscale}
rdata_ref_bottom data_n 0 {4.9k*rscale}
xsampler0 phase0 data_p data_n sample0 sampleb0 supply 0 sa_flop
croute0 phase0 0 {1f*cscale}
xsampler1 phase1 data_p data_n sample1 sampleb1 supply 0 sa_flop
croute1 phase1 0 {1f*cscale}
xsampler2 phase2 data_p data_n sample2 sampleb2 supply 0 sa_flop
croute2 phase2 0 {1f*cscale}
xsampler3 phase3 data_p data_n sample3 sampleb3 supply 0 sa_flop
croute3 phase3 0 {1f*cscale}
xsampler4 phase4 data_p data_n sample4 sampleb4 supply 0 sa_flop
croute4 phase4 0 {1f*cscale}
xsampler5 phase5 data_p data_n sample5 sampleb5 supply 0 sa_flop
croute5 phase5 0 {1f*cscale}
xsampler6 phase6 data_p data_n sample6 sampleb6 supply 0 sa_flop
croute6 phase6 0 {1f*cscale}
xsampler7 phase7 data_p data_n sample7 sampleb7 supply 0 sa_flop
croute7 phase7 0 {1f*cscale}
xsampler8 phase8 data_p data_n sample8 sampleb8 supply 0 sa_flop
croute8 phase8 0 {1f*cscale}
xsampler9 phase9 data_p data_n sample9 sampleb9 supply 0 sa_flop
croute9 phase9 0 {1f*cscale}
xsampler10 phase10 data_p data_n sample10 sampleb10 supply 0 sa_flop
croute10 phase10 0 {1f*cscale}
xsampler11 phase11 data_p data_n sample11 sampleb11 supply 0 sa_flop
croute11 phase11 0 {1f*cscale}
xsampler12 phase12 data_p data_n sample12 sampleb12 supply 0 sa_flop
croute12 phase12 0 {1f*cscale}
xsampler13 phase13 data_p data_n sample13 sampleb13 supply 0 sa_flop
croute13 phase13 0 {1f*cscale}
xsampler14 phase14 data_p data_n sample14 sampleb14 supply 0 sa_flop
croute14 phase14 0 {1f*cscale}
xsampler15 phase15 data_p data_n sample15 sampleb15 supply 0 sa_flop
croute15 phase15 0 {1f*cscale}

.tran 1p {t_end} 0 3p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata return.txt v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8) v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15)
.endc
.end
