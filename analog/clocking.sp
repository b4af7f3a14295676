.subckt clocking band0_n band1_n band2_n band3_n fine0_n fine1_n fine2_n fine3_n fine4_n fine5_n
+ dither_n trim0_0_n trim0_1_n trim0_2_n trim0_3_n trim0_4_n trim0_5_n trim1_0_n trim1_1_n trim1_2_n
+ trim1_3_n trim1_4_n trim1_5_n trim2_0_n trim2_1_n trim2_2_n trim2_3_n trim2_4_n trim2_5_n
+ trim3_0_n trim3_1_n trim3_2_n trim3_3_n trim3_4_n trim3_5_n gate0_n gate1_n gate2_n gate3_n
+ gate4_n gate5_n gate6_n gate7_n chop_n cmp_en_n rsel0_n rsel1_n rsel2_n rsel3_n rsel4_n rsel5_n
+ rsel6_n rsel7_n ratio0_n ratio1_n ratio2_n ratio3_n ratio4_n restart_n ref_clk sd_clk stop chop cmp_en r6 r8 r10 r12
+ c6 c8 c10 c12 phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10
+ phase11 phase12 phase13 phase14 phase15 vdd_ring vdd_sub vdd_path vdd_div vdd_tdc vss

* code drivers, on the tdc supply branch
xdrv_band0 band0_n band0 vdd_tdc vss code_driver
xdrv_band1 band1_n band1 vdd_tdc vss code_driver
xdrv_band2 band2_n band2 vdd_tdc vss code_driver
xdrv_band3 band3_n band3 vdd_tdc vss code_driver
xdrv_fine0 fine0_n fine0 vdd_tdc vss code_driver
xdrv_fine1 fine1_n fine1 vdd_tdc vss code_driver
xdrv_fine2 fine2_n fine2 vdd_tdc vss code_driver
xdrv_fine3 fine3_n fine3 vdd_tdc vss code_driver
xdrv_fine4 fine4_n fine4 vdd_tdc vss code_driver
xdrv_fine5 fine5_n fine5 vdd_tdc vss code_driver
xdrv_dither dither_n dither vdd_tdc vss code_driver
xdrv_trim0_0 trim0_0_n trim0_0 vdd_tdc vss code_driver
xdrv_trim0_1 trim0_1_n trim0_1 vdd_tdc vss code_driver
xdrv_trim0_2 trim0_2_n trim0_2 vdd_tdc vss code_driver
xdrv_trim0_3 trim0_3_n trim0_3 vdd_tdc vss code_driver
xdrv_trim0_4 trim0_4_n trim0_4 vdd_tdc vss code_driver
xdrv_trim0_5 trim0_5_n trim0_5 vdd_tdc vss code_driver
xdrv_trim1_0 trim1_0_n trim1_0 vdd_tdc vss code_driver
xdrv_trim1_1 trim1_1_n trim1_1 vdd_tdc vss code_driver
xdrv_trim1_2 trim1_2_n trim1_2 vdd_tdc vss code_driver
xdrv_trim1_3 trim1_3_n trim1_3 vdd_tdc vss code_driver
xdrv_trim1_4 trim1_4_n trim1_4 vdd_tdc vss code_driver
xdrv_trim1_5 trim1_5_n trim1_5 vdd_tdc vss code_driver
xdrv_trim2_0 trim2_0_n trim2_0 vdd_tdc vss code_driver
xdrv_trim2_1 trim2_1_n trim2_1 vdd_tdc vss code_driver
xdrv_trim2_2 trim2_2_n trim2_2 vdd_tdc vss code_driver
xdrv_trim2_3 trim2_3_n trim2_3 vdd_tdc vss code_driver
xdrv_trim2_4 trim2_4_n trim2_4 vdd_tdc vss code_driver
xdrv_trim2_5 trim2_5_n trim2_5 vdd_tdc vss code_driver
xdrv_trim3_0 trim3_0_n trim3_0 vdd_tdc vss code_driver
xdrv_trim3_1 trim3_1_n trim3_1 vdd_tdc vss code_driver
xdrv_trim3_2 trim3_2_n trim3_2 vdd_tdc vss code_driver
xdrv_trim3_3 trim3_3_n trim3_3 vdd_tdc vss code_driver
xdrv_trim3_4 trim3_4_n trim3_4 vdd_tdc vss code_driver
xdrv_trim3_5 trim3_5_n trim3_5 vdd_tdc vss code_driver
xdrv_gate0 gate0_n gate0 vdd_tdc vss code_driver
xdrv_gate1 gate1_n gate1 vdd_tdc vss code_driver
xdrv_gate2 gate2_n gate2 vdd_tdc vss code_driver
xdrv_gate3 gate3_n gate3 vdd_tdc vss code_driver
xdrv_gate4 gate4_n gate4 vdd_tdc vss code_driver
xdrv_gate5 gate5_n gate5 vdd_tdc vss code_driver
xdrv_gate6 gate6_n gate6 vdd_tdc vss code_driver
xdrv_gate7 gate7_n gate7 vdd_tdc vss code_driver
xdrv_chop chop_n chop vdd_tdc vss code_driver
xdrv_cmp_en cmp_en_n cmp_en vdd_tdc vss code_driver
xdrv_rsel0 rsel0_n rsel0 vdd_tdc vss code_driver
xdrv_rsel1 rsel1_n rsel1 vdd_tdc vss code_driver
xdrv_rsel2 rsel2_n rsel2 vdd_tdc vss code_driver
xdrv_rsel3 rsel3_n rsel3 vdd_tdc vss code_driver
xdrv_rsel4 rsel4_n rsel4 vdd_tdc vss code_driver
xdrv_rsel5 rsel5_n rsel5 vdd_tdc vss code_driver
xdrv_rsel6 rsel6_n rsel6 vdd_tdc vss code_driver
xdrv_rsel7 rsel7_n rsel7 vdd_tdc vss code_driver
xdrv_ratio0 ratio0_n ratio0 vdd_tdc vss code_driver
xdrv_ratio1 ratio1_n ratio1 vdd_tdc vss code_driver
xdrv_ratio2 ratio2_n ratio2 vdd_tdc vss code_driver
xdrv_ratio3 ratio3_n ratio3 vdd_tdc vss code_driver
xdrv_ratio4 ratio4_n ratio4 vdd_tdc vss code_driver
xdrv_restart restart_n restart vdd_tdc vss code_driver

* oscillator
xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 dither ref_clk vdd_ring vss dco
xsub ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 ph1 ph3 ph5 ph7 ph9 ph11 ph13 ph15 rp0 rp2 rp4 rp6 rp8 rp10  rp12 rp14 vbn vbp band0 band1 band2 band3 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0  trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0  trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 vdd_sub vss sub_line

* phase paths, even gates tied open
xpath0 ph0 ph8 vdd_path phase0 vdd_path vss phase_path
xpath1 ph1 ph9 gate0 phase1 vdd_path vss phase_path
xpath2 ph2 ph10 vdd_path phase2 vdd_path vss phase_path
xpath3 ph3 ph11 gate1 phase3 vdd_path vss phase_path
xpath4 ph4 ph12 vdd_path phase4 vdd_path vss phase_path
xpath5 ph5 ph13 gate2 phase5 vdd_path vss phase_path
xpath6 ph6 ph14 vdd_path phase6 vdd_path vss phase_path
xpath7 ph7 ph15 gate3 phase7 vdd_path vss phase_path
xpath8 ph8 ph0 vdd_path phase8 vdd_path vss phase_path
xpath9 ph9 ph1 gate4 phase9 vdd_path vss phase_path
xpath10 ph10 ph2 vdd_path phase10 vdd_path vss phase_path
xpath11 ph11 ph3 gate5 phase11 vdd_path vss phase_path
xpath12 ph12 ph4 vdd_path phase12 vdd_path vss phase_path
xpath13 ph13 ph5 gate6 phase13 vdd_path vss phase_path
xpath14 ph14 ph6 vdd_path phase14 vdd_path vss phase_path
xpath15 ph15 ph7 gate7 phase15 vdd_path vss phase_path

* clock converters on the ring for retimer, divider and comparators
xclk0 ph0 ph8 c0 vdd_path vss clock_converter
xclk2 ph2 ph10 c2 vdd_path vss clock_converter
xclk4 ph4 ph12 c4 vdd_path vss clock_converter
xclk6 ph6 ph14 c6 vdd_path vss clock_converter
xclk8 ph8 ph0 c8 vdd_path vss clock_converter
xclk10 ph10 ph2 c10 vdd_path vss clock_converter
xclk12 ph12 ph4 c12 vdd_path vss clock_converter
xclk14 ph14 ph6 c14 vdd_path vss clock_converter

* clock converters on the replicas, one per comparator
xrclk6 rp6 rp14 r6 vdd_path vss clock_converter
xrclk8 rp8 rp0 r8 vdd_path vss clock_converter
xrclk10 rp10 rp2 r10 vdd_path vss clock_converter
xrclk12 rp12 rp4 r12 vdd_path vss clock_converter

* dummy converters so every node carries the same load
xdsub1 ph1 ph9 dsub1 vdd_path vss clock_converter
xdsub3 ph3 ph11 dsub3 vdd_path vss clock_converter
xdsub5 ph5 ph13 dsub5 vdd_path vss clock_converter
xdsub7 ph7 ph15 dsub7 vdd_path vss clock_converter
xdsub9 ph9 ph1 dsub9 vdd_path vss clock_converter
xdsub11 ph11 ph3 dsub11 vdd_path vss clock_converter
xdsub13 ph13 ph5 dsub13 vdd_path vss clock_converter
xdsub15 ph15 ph7 dsub15 vdd_path vss clock_converter
xdrep0 rp0 rp8 drep0 vdd_path vss clock_converter
xdrep2 rp2 rp10 drep2 vdd_path vss clock_converter
xdrep4 rp4 rp12 drep4 vdd_path vss clock_converter
xdrep6 rp6 rp14 drep6 vdd_path vss clock_converter
xdrep8 rp8 rp0 drep8 vdd_path vss clock_converter
xdrep10 rp10 rp2 drep10 vdd_path vss clock_converter
xdrep12 rp12 rp4 drep12 vdd_path vss clock_converter
xdrep14 rp14 rp6 drep14 vdd_path vss clock_converter
xdrclk14 rp14 rp6 dr14 vdd_path vss clock_converter
xdrclk0 rp0 rp8 dr0 vdd_path vss clock_converter
xdrclk2 rp2 rp10 dr2 vdd_path vss clock_converter
xdrclk4 rp4 rp12 dr4 vdd_path vss clock_converter

* divider, prescaler, retimer
xdiv c0 ratio0 ratio1 ratio2 ratio3 ratio4 restart divout vdd_div vss divider
xpre c0 sd_clk vdd_div vss prescaler
xret divout c0 c2 c4 c6 c8 c10 c12 c14 rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 stop vdd_div vss retimer
.ends clocking
