comparator sense: one sub cell, its replica and comparator on the ring, with the vernier logic

.param band=3 fine=32 ref_period=250p release=1n
.include header.spice
.include cells.spice

* code bits
.param bit_b0='band-2*floor(band/2)' bit_b1='floor(band/2)-2*floor(band/4)'
.param bit_b2='floor(band/4)-2*floor(band/8)' bit_b3='floor(band/8)'
.param bit_f0='fine-2*floor(fine/2)' bit_f1='floor(fine/2)-2*floor(fine/4)'
.param bit_f2='floor(fine/4)-2*floor(fine/8)' bit_f3='floor(fine/8)-2*floor(fine/16)'
.param bit_f4='floor(fine/16)-2*floor(fine/32)' bit_f5='floor(fine/32)'

* supplies
vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* band and fine drivers, inputs low for a set bit
vb0 nb0 0 {vdd*(1-bit_b0)}
vb1 nb1 0 {vdd*(1-bit_b1)}
vb2 nb2 0 {vdd*(1-bit_b2)}
vb3 nb3 0 {vdd*(1-bit_b3)}
vf0 nf0 0 {vdd*(1-bit_f0)}
vf1 nf1 0 {vdd*(1-bit_f1)}
vf2 nf2 0 {vdd*(1-bit_f2)}
vf3 nf3 0 {vdd*(1-bit_f3)}
vf4 nf4 0 {vdd*(1-bit_f4)}
vf5 nf5 0 {vdd*(1-bit_f5)}
vdith ndith 0 {vdd}
xdrive_b0 nb0 b0 vdd 0 code_driver
xdrive_b1 nb1 b1 vdd 0 code_driver
xdrive_b2 nb2 b2 vdd 0 code_driver
xdrive_b3 nb3 b3 vdd 0 code_driver
xdrive_f0 nf0 f0 vdd 0 code_driver
xdrive_f1 nf1 f1 vdd 0 code_driver
xdrive_f2 nf2 f2 vdd 0 code_driver
xdrive_f3 nf3 f3 vdd 0 code_driver
xdrive_f4 nf4 f4 vdd 0 code_driver
xdrive_f5 nf5 f5 vdd 0 code_driver
xdrive_dith ndith dith vdd 0 code_driver

* trim, chop and strobe enable drivers, from the logic
xdrive_t0 t0_n t0 vdd 0 code_driver
xdrive_t1 t1_n t1 vdd 0 code_driver
xdrive_t2 t2_n t2 vdd 0 code_driver
xdrive_t3 t3_n t3 vdd 0 code_driver
xdrive_t4 t4_n t4 vdd 0 code_driver
xdrive_t5 t5_n t5 vdd 0 code_driver
xdrive_chop chop_n chop vdd 0 code_driver
xdrive_cmp_en cmp_en_n cmp_en vdd 0 code_driver

* ring
xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 dith dac_ref vdd_core 0 dco

* pair 0 of the sub line
xsub ph0 ph8 ph3 ph11 vbn vbp b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 vdd 0 sub_cell
xreplica ph3 ph11 rp6 rp14 vbn vbp b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 vdd 0 sub_cell

* sub cell inputs of the three absent pairs, and the next-cell input on the replica
* 40 fins each, source and drain at ground: the gate of an input pair device in inversion
ndummy_ph2 0 ph2 0 0 nmos_slvt l=20n nfin=40
ndummy_ph10 0 ph10 0 0 nmos_slvt l=20n nfin=40
ndummy_ph4 0 ph4 0 0 nmos_slvt l=20n nfin=40
ndummy_ph12 0 ph12 0 0 nmos_slvt l=20n nfin=40
ndummy_ph6 0 ph6 0 0 nmos_slvt l=20n nfin=40
ndummy_ph14 0 ph14 0 0 nmos_slvt l=20n nfin=40
ndummy_rp6 0 rp6 0 0 nmos_slvt l=20n nfin=40
ndummy_rp14 0 rp14 0 0 nmos_slvt l=20n nfin=40

* comparator on the replica against main phase 6, each side with its converter and a reversed twin
xclk6 ph6 ph14 c6 vdd 0 clock_converter
xclk14 ph14 ph6 c14 vdd 0 clock_converter
xrclk6 rp6 rp14 r6 vdd 0 clock_converter
xrclk14 rp14 rp6 r14 vdd 0 clock_converter
xcmp r6 c6 chop cmp_en cmp vdd 0 bb_comparator

* phase path and retimer inputs, 0.5 fF each
cload_ph0 ph0 0 2f
cload_ph2 ph2 0 2f
cload_ph4 ph4 0 2f
cload_ph6 ph6 0 1f
cload_ph8 ph8 0 2f
cload_ph10 ph10 0 2f
cload_ph12 ph12 0 2f
cload_ph14 ph14 0 1f
cload_ph3 ph3 0 2f
cload_ph11 ph11 0 2f
cload_rp6 rp6 0 1f
cload_rp14 rp14 0 1f

* logic behind bridges
vref ref_clk 0 pulse(0 {vdd} {ref_period/2} 10p 10p {ref_period/2-10p} {ref_period})
vreset reset_n 0 pwl(0 0 {release} 0 {release+10p} {vdd})
ain [ref_clk reset_n cmp] [d_ref_clk d_reset_n d_cmp] to_logic
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
alogic [d_cmp d_reset_n d_ref_clk] [d_cmp_en_n d_chop_n d_t5_n d_t4_n d_t3_n d_t2_n d_t1_n d_t0_n] logic
.model logic d_cosim(simulation="vernier_cosim.so" delay=20p)
aout [d_t0_n d_t1_n d_t2_n d_t3_n d_t4_n d_t5_n d_chop_n d_cmp_en_n] [t0_n t1_n t2_n t3_n t4_n t5_n chop_n cmp_en_n] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=10p t_fall=10p)

* Start from the operating point with a small kick, so the band and trim caps begin at their mean.
ikick ph0 ph8 pulse(0 100u 10p 5p 5p 20p 1)

* reference clock of the fine dac, its slow nodes from the presets
* @dac_clock
* @dac_presets
.option rshunt=1e12

* ngspice drops trtol to 1 once XSPICE devices are present, which shortens the steps of the
* analog part; the bridges only carry codes and clocks
.option xtrtol=7

.tran 1p 31n 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ph6)-v(ph14) v(rp6)-v(rp14) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(chop) v(cmp)
.endc
.end
