spacing search: ring, sub line, replicas and the four comparators, with the vernier search in co-simulation

.param band=3 fine=47 ref_period=250p release=4n
.include header.spice
.include cells.spice

* code bits
.param bit_b0='band-2*floor(band/2)' bit_b1='floor(band/2)-2*floor(band/4)'
.param bit_b2='floor(band/4)-2*floor(band/8)' bit_b3='floor(band/8)'
.param bit_f0='fine-2*floor(fine/2)' bit_f1='floor(fine/2)-2*floor(fine/4)'
.param bit_f2='floor(fine/4)-2*floor(fine/8)' bit_f3='floor(fine/8)-2*floor(fine/16)'
.param bit_f4='floor(fine/16)-2*floor(fine/32)' bit_f5='floor(fine/32)'

* supply
vsupply supply 0 pwl(0 0 100p {vdd})

* band and fine drivers, inputs low for a set bit
vband0 band0_n 0 {vdd*(1-bit_b0)}
vband1 band1_n 0 {vdd*(1-bit_b1)}
vband2 band2_n 0 {vdd*(1-bit_b2)}
vband3 band3_n 0 {vdd*(1-bit_b3)}
vfine0 fine0_n 0 {vdd*(1-bit_f0)}
vfine1 fine1_n 0 {vdd*(1-bit_f1)}
vfine2 fine2_n 0 {vdd*(1-bit_f2)}
vfine3 fine3_n 0 {vdd*(1-bit_f3)}
vfine4 fine4_n 0 {vdd*(1-bit_f4)}
vfine5 fine5_n 0 {vdd*(1-bit_f5)}
vdither dither_n 0 {vdd}
xdrv_band0 band0_n band0 supply 0 code_driver
xdrv_band1 band1_n band1 supply 0 code_driver
xdrv_band2 band2_n band2 supply 0 code_driver
xdrv_band3 band3_n band3 supply 0 code_driver
xdrv_fine0 fine0_n fine0 supply 0 code_driver
xdrv_fine1 fine1_n fine1 supply 0 code_driver
xdrv_fine2 fine2_n fine2 supply 0 code_driver
xdrv_fine3 fine3_n fine3 supply 0 code_driver
xdrv_fine4 fine4_n fine4 supply 0 code_driver
xdrv_fine5 fine5_n fine5 supply 0 code_driver
xdrv_dither dither_n dither supply 0 code_driver

* trim, chop and strobe enable drivers, from the logic
xdrv_trim0_0 trim0_0_n trim0_0 supply 0 code_driver
xdrv_trim0_1 trim0_1_n trim0_1 supply 0 code_driver
xdrv_trim0_2 trim0_2_n trim0_2 supply 0 code_driver
xdrv_trim0_3 trim0_3_n trim0_3 supply 0 code_driver
xdrv_trim0_4 trim0_4_n trim0_4 supply 0 code_driver
xdrv_trim0_5 trim0_5_n trim0_5 supply 0 code_driver
xdrv_trim1_0 trim1_0_n trim1_0 supply 0 code_driver
xdrv_trim1_1 trim1_1_n trim1_1 supply 0 code_driver
xdrv_trim1_2 trim1_2_n trim1_2 supply 0 code_driver
xdrv_trim1_3 trim1_3_n trim1_3 supply 0 code_driver
xdrv_trim1_4 trim1_4_n trim1_4 supply 0 code_driver
xdrv_trim1_5 trim1_5_n trim1_5 supply 0 code_driver
xdrv_trim2_0 trim2_0_n trim2_0 supply 0 code_driver
xdrv_trim2_1 trim2_1_n trim2_1 supply 0 code_driver
xdrv_trim2_2 trim2_2_n trim2_2 supply 0 code_driver
xdrv_trim2_3 trim2_3_n trim2_3 supply 0 code_driver
xdrv_trim2_4 trim2_4_n trim2_4 supply 0 code_driver
xdrv_trim2_5 trim2_5_n trim2_5 supply 0 code_driver
xdrv_trim3_0 trim3_0_n trim3_0 supply 0 code_driver
xdrv_trim3_1 trim3_1_n trim3_1 supply 0 code_driver
xdrv_trim3_2 trim3_2_n trim3_2 supply 0 code_driver
xdrv_trim3_3 trim3_3_n trim3_3 supply 0 code_driver
xdrv_trim3_4 trim3_4_n trim3_4 supply 0 code_driver
xdrv_trim3_5 trim3_5_n trim3_5 supply 0 code_driver
xdrv_chop chop_n chop supply 0 code_driver
xdrv_cmp_en cmp_en_n cmp_en supply 0 code_driver

* @mismatch

* ring
xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 dither dac_ref supply 0 dco

* reference clock of the fine dac
* @dac_clock

* sub line with its replicas
xsub ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 ph1 ph3 ph5 ph7 ph9 ph11 ph13 ph15 rp0 rp2 rp4 rp6 rp8 rp10 rp12 rp14 vbn vbp band0 band1 band2 band3 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 supply 0 sub_line

* converters feeding the comparators
xclk6 ph6 ph14 c6 supply 0 clock_converter
xclk8 ph8 ph0 c8 supply 0 clock_converter
xclk10 ph10 ph2 c10 supply 0 clock_converter
xclk12 ph12 ph4 c12 supply 0 clock_converter
xrclk6 rp6 rp14 r6 supply 0 clock_converter
xrclk8 rp8 rp0 r8 supply 0 clock_converter
xrclk10 rp10 rp2 r10 supply 0 clock_converter
xrclk12 rp12 rp4 r12 supply 0 clock_converter

* comparators, replica against the matched main phase
xcmp0 r6 c6 chop cmp_en cmp0 supply 0 bb_comparator
xcmp1 r8 c8 chop cmp_en cmp1 supply 0 bb_comparator
xcmp2 r10 c10 chop cmp_en cmp2 supply 0 bb_comparator
xcmp3 r12 c12 chop cmp_en cmp3 supply 0 bb_comparator

* converter inputs of the clocking block that are left out, 0.5 fF a pin
* even nodes: two phase paths and one retimer or divider converter
cload_ph0 ph0 0 1.5f
cload_ph2 ph2 0 1.5f
cload_ph4 ph4 0 1.5f
cload_ph6 ph6 0 1.5f
cload_ph8 ph8 0 1.5f
cload_ph10 ph10 0 1.5f
cload_ph12 ph12 0 1.5f
cload_ph14 ph14 0 1.5f
* odd nodes: two phase paths and two dummy converters
cload_ph1 ph1 0 2f
cload_ph3 ph3 0 2f
cload_ph5 ph5 0 2f
cload_ph7 ph7 0 2f
cload_ph9 ph9 0 2f
cload_ph11 ph11 0 2f
cload_ph13 ph13 0 2f
cload_ph15 ph15 0 2f
* replica outputs: three dummy converters
cload_rp0 rp0 0 1.5f
cload_rp2 rp2 0 1.5f
cload_rp4 rp4 0 1.5f
cload_rp6 rp6 0 1.5f
cload_rp8 rp8 0 1.5f
cload_rp10 rp10 0 1.5f
cload_rp12 rp12 0 1.5f
cload_rp14 rp14 0 1.5f

* retimer phase inputs on the comparator clocks, an inverter and a select branch of 2 fins each
nretimer_load6_up retimer_load6 c6 supply supply pmos_rvt l=20n nfin=2
nretimer_load6_down retimer_load6 c6 0 0 nmos_rvt l=20n nfin=2
cretimer_load6 retimer_load6 0 0.15f
nretimer_branch6_up retimer_branch6 c6 supply supply pmos_rvt l=20n nfin=2
nretimer_branch6_down retimer_branch6 c6 0 0 nmos_rvt l=20n nfin=2
cretimer_branch6 retimer_branch6 0 0.15f
nretimer_load8_up retimer_load8 c8 supply supply pmos_rvt l=20n nfin=2
nretimer_load8_down retimer_load8 c8 0 0 nmos_rvt l=20n nfin=2
cretimer_load8 retimer_load8 0 0.15f
nretimer_branch8_up retimer_branch8 c8 supply supply pmos_rvt l=20n nfin=2
nretimer_branch8_down retimer_branch8 c8 0 0 nmos_rvt l=20n nfin=2
cretimer_branch8 retimer_branch8 0 0.15f
nretimer_load10_up retimer_load10 c10 supply supply pmos_rvt l=20n nfin=2
nretimer_load10_down retimer_load10 c10 0 0 nmos_rvt l=20n nfin=2
cretimer_load10 retimer_load10 0 0.15f
nretimer_branch10_up retimer_branch10 c10 supply supply pmos_rvt l=20n nfin=2
nretimer_branch10_down retimer_branch10 c10 0 0 nmos_rvt l=20n nfin=2
cretimer_branch10 retimer_branch10 0 0.15f
nretimer_load12_up retimer_load12 c12 supply supply pmos_rvt l=20n nfin=2
nretimer_load12_down retimer_load12 c12 0 0 nmos_rvt l=20n nfin=2
cretimer_load12 retimer_load12 0 0.15f
nretimer_branch12_up retimer_branch12 c12 supply supply pmos_rvt l=20n nfin=2
nretimer_branch12_down retimer_branch12 c12 0 0 nmos_rvt l=20n nfin=2
cretimer_branch12 retimer_branch12 0 0.15f

* logic behind bridges
vref ref_clk 0 pulse(0 {vdd} {ref_period/2} 10p 10p {ref_period/2-10p} {ref_period})
vreset reset_n 0 pwl(0 0 {release} 0 {release+10p} {vdd})
ain [ref_clk reset_n cmp0 cmp1 cmp2 cmp3] [d_ref_clk d_reset_n d_cmp0 d_cmp1 d_cmp2 d_cmp3] to_logic
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
alogic [d_cmp3 d_cmp2 d_cmp1 d_cmp0 d_reset_n d_ref_clk] [d_searched d_cmp_en_n d_chop_n d_trim3_5_n d_trim3_4_n d_trim3_3_n d_trim3_2_n d_trim3_1_n d_trim3_0_n d_trim2_5_n d_trim2_4_n d_trim2_3_n d_trim2_2_n d_trim2_1_n d_trim2_0_n d_trim1_5_n d_trim1_4_n d_trim1_3_n d_trim1_2_n d_trim1_1_n d_trim1_0_n d_trim0_5_n d_trim0_4_n d_trim0_3_n d_trim0_2_n d_trim0_1_n d_trim0_0_n] logic
.model logic d_cosim(simulation="spacing_cosim.so" delay=20p)
aout [d_searched d_cmp_en_n d_chop_n d_trim3_5_n d_trim3_4_n d_trim3_3_n d_trim3_2_n d_trim3_1_n d_trim3_0_n d_trim2_5_n d_trim2_4_n d_trim2_3_n d_trim2_2_n d_trim2_1_n d_trim2_0_n d_trim1_5_n d_trim1_4_n d_trim1_3_n d_trim1_2_n d_trim1_1_n d_trim1_0_n d_trim0_5_n d_trim0_4_n d_trim0_3_n d_trim0_2_n d_trim0_1_n d_trim0_0_n] [searched cmp_en_n chop_n trim3_5_n trim3_4_n trim3_3_n trim3_2_n trim3_1_n trim3_0_n trim2_5_n trim2_4_n trim2_3_n trim2_2_n trim2_1_n trim2_0_n trim1_5_n trim1_4_n trim1_3_n trim1_2_n trim1_1_n trim1_0_n trim0_5_n trim0_4_n trim0_3_n trim0_2_n trim0_1_n trim0_0_n] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=10p t_fall=10p)

* The comparators' flops leave no operating point for some draws, so the run powers up from zero
* with a kick into the ring once the bias is up.
* @start

* ngspice drops trtol to 1 once XSPICE devices are present, which shortens the steps of the
* analog part; the bridges only carry codes and clocks
.option xtrtol=7

.tran 1p 18n 0 3p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ph0)-v(ph8) v(searched) v(trim0_0) v(trim0_1) v(trim0_2) v(trim0_3) v(trim0_4) v(trim0_5) v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim1_4) v(trim1_5) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3) v(trim2_4) v(trim2_5) v(trim3_0) v(trim3_1) v(trim3_2) v(trim3_3) v(trim3_4) v(trim3_5)
.endc
.end
