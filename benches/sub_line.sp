sub line on the ring at one band with its own trim code on each pair

.param band=3 fine=32 trim0=0 trim1=21 trim2=42 trim3=63
.include header.spice
.include cells.spice

* code bits
.param bit_b0='band-2*floor(band/2)' bit_b1='floor(band/2)-2*floor(band/4)'
.param bit_b2='floor(band/4)-2*floor(band/8)' bit_b3='floor(band/8)'
.param bit_f0='fine-2*floor(fine/2)' bit_f1='floor(fine/2)-2*floor(fine/4)'
.param bit_f2='floor(fine/4)-2*floor(fine/8)' bit_f3='floor(fine/8)-2*floor(fine/16)'
.param bit_f4='floor(fine/16)-2*floor(fine/32)' bit_f5='floor(fine/32)'
.param bit_t0_0='trim0-2*floor(trim0/2)' bit_t0_1='floor(trim0/2)-2*floor(trim0/4)'
.param bit_t0_2='floor(trim0/4)-2*floor(trim0/8)' bit_t0_3='floor(trim0/8)-2*floor(trim0/16)'
.param bit_t0_4='floor(trim0/16)-2*floor(trim0/32)' bit_t0_5='floor(trim0/32)'
.param bit_t1_0='trim1-2*floor(trim1/2)' bit_t1_1='floor(trim1/2)-2*floor(trim1/4)'
.param bit_t1_2='floor(trim1/4)-2*floor(trim1/8)' bit_t1_3='floor(trim1/8)-2*floor(trim1/16)'
.param bit_t1_4='floor(trim1/16)-2*floor(trim1/32)' bit_t1_5='floor(trim1/32)'
.param bit_t2_0='trim2-2*floor(trim2/2)' bit_t2_1='floor(trim2/2)-2*floor(trim2/4)'
.param bit_t2_2='floor(trim2/4)-2*floor(trim2/8)' bit_t2_3='floor(trim2/8)-2*floor(trim2/16)'
.param bit_t2_4='floor(trim2/16)-2*floor(trim2/32)' bit_t2_5='floor(trim2/32)'
.param bit_t3_0='trim3-2*floor(trim3/2)' bit_t3_1='floor(trim3/2)-2*floor(trim3/4)'
.param bit_t3_2='floor(trim3/4)-2*floor(trim3/8)' bit_t3_3='floor(trim3/8)-2*floor(trim3/16)'
.param bit_t3_4='floor(trim3/16)-2*floor(trim3/32)' bit_t3_5='floor(trim3/32)'

* supplies
vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vsub vdd_sub 0 {vdd}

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

* trim drivers, one set a pair
vt0_0 nt0_0 0 {vdd*(1-bit_t0_0)}
vt0_1 nt0_1 0 {vdd*(1-bit_t0_1)}
vt0_2 nt0_2 0 {vdd*(1-bit_t0_2)}
vt0_3 nt0_3 0 {vdd*(1-bit_t0_3)}
vt0_4 nt0_4 0 {vdd*(1-bit_t0_4)}
vt0_5 nt0_5 0 {vdd*(1-bit_t0_5)}
vt1_0 nt1_0 0 {vdd*(1-bit_t1_0)}
vt1_1 nt1_1 0 {vdd*(1-bit_t1_1)}
vt1_2 nt1_2 0 {vdd*(1-bit_t1_2)}
vt1_3 nt1_3 0 {vdd*(1-bit_t1_3)}
vt1_4 nt1_4 0 {vdd*(1-bit_t1_4)}
vt1_5 nt1_5 0 {vdd*(1-bit_t1_5)}
vt2_0 nt2_0 0 {vdd*(1-bit_t2_0)}
vt2_1 nt2_1 0 {vdd*(1-bit_t2_1)}
vt2_2 nt2_2 0 {vdd*(1-bit_t2_2)}
vt2_3 nt2_3 0 {vdd*(1-bit_t2_3)}
vt2_4 nt2_4 0 {vdd*(1-bit_t2_4)}
vt2_5 nt2_5 0 {vdd*(1-bit_t2_5)}
vt3_0 nt3_0 0 {vdd*(1-bit_t3_0)}
vt3_1 nt3_1 0 {vdd*(1-bit_t3_1)}
vt3_2 nt3_2 0 {vdd*(1-bit_t3_2)}
vt3_3 nt3_3 0 {vdd*(1-bit_t3_3)}
vt3_4 nt3_4 0 {vdd*(1-bit_t3_4)}
vt3_5 nt3_5 0 {vdd*(1-bit_t3_5)}
xdrive_t0_0 nt0_0 t0_0 vdd 0 code_driver
xdrive_t0_1 nt0_1 t0_1 vdd 0 code_driver
xdrive_t0_2 nt0_2 t0_2 vdd 0 code_driver
xdrive_t0_3 nt0_3 t0_3 vdd 0 code_driver
xdrive_t0_4 nt0_4 t0_4 vdd 0 code_driver
xdrive_t0_5 nt0_5 t0_5 vdd 0 code_driver
xdrive_t1_0 nt1_0 t1_0 vdd 0 code_driver
xdrive_t1_1 nt1_1 t1_1 vdd 0 code_driver
xdrive_t1_2 nt1_2 t1_2 vdd 0 code_driver
xdrive_t1_3 nt1_3 t1_3 vdd 0 code_driver
xdrive_t1_4 nt1_4 t1_4 vdd 0 code_driver
xdrive_t1_5 nt1_5 t1_5 vdd 0 code_driver
xdrive_t2_0 nt2_0 t2_0 vdd 0 code_driver
xdrive_t2_1 nt2_1 t2_1 vdd 0 code_driver
xdrive_t2_2 nt2_2 t2_2 vdd 0 code_driver
xdrive_t2_3 nt2_3 t2_3 vdd 0 code_driver
xdrive_t2_4 nt2_4 t2_4 vdd 0 code_driver
xdrive_t2_5 nt2_5 t2_5 vdd 0 code_driver
xdrive_t3_0 nt3_0 t3_0 vdd 0 code_driver
xdrive_t3_1 nt3_1 t3_1 vdd 0 code_driver
xdrive_t3_2 nt3_2 t3_2 vdd 0 code_driver
xdrive_t3_3 nt3_3 t3_3 vdd 0 code_driver
xdrive_t3_4 nt3_4 t3_4 vdd 0 code_driver
xdrive_t3_5 nt3_5 t3_5 vdd 0 code_driver

* oscillator and sub line on their own supply sources
xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 dith dac_ref vdd_core 0 dco
xsub_line ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 ph1 ph3 ph5 ph7 ph9 ph11 ph13 ph15
+ rp0 rp2 rp4 rp6 rp8 rp10 rp12 rp14 vbn vbp b0 b1 b2 b3
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5
+ t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ vdd_sub 0 sub_line

* four converter or comparator inputs on every node, 0.5 fF each
cload_ph0 ph0 0 2f
cload_ph1 ph1 0 2f
cload_ph2 ph2 0 2f
cload_ph3 ph3 0 2f
cload_ph4 ph4 0 2f
cload_ph5 ph5 0 2f
cload_ph6 ph6 0 2f
cload_ph7 ph7 0 2f
cload_ph8 ph8 0 2f
cload_ph9 ph9 0 2f
cload_ph10 ph10 0 2f
cload_ph11 ph11 0 2f
cload_ph12 ph12 0 2f
cload_ph13 ph13 0 2f
cload_ph14 ph14 0 2f
cload_ph15 ph15 0 2f
cload_rp0 rp0 0 2f
cload_rp2 rp2 0 2f
cload_rp4 rp4 0 2f
cload_rp6 rp6 0 2f
cload_rp8 rp8 0 2f
cload_rp10 rp10 0 2f
cload_rp12 rp12 0 2f
cload_rp14 rp14 0 2f

* Start from the balanced operating point with a small kick, not from a frozen wave. A frozen
* wave leaves the band and trim caps charged off their mean, and their inner nodes take several
* nanoseconds to recover through the bias resistors, which moved the pair error by up to 6 ps.
ikick ph0 ph8 pulse(0 100u 10p 5p 5p 20p 1)

* reference clock of the fine dac, its slow nodes from the presets
* @dac_clock
* @dac_presets

* 1 TOhm from every node to ground, because without it the initial operating point failed
* on band 15 at ff with passives at 1.2
.option rshunt=1e12

.tran 1p 3n 0 2p
.meas tran core_current avg i(vcore) from=1n to=3n
.meas tran sub_current avg i(vsub) from=1n to=3n
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(ph0)-v(ph8) v(ph2)-v(ph10) v(ph4)-v(ph12) v(ph6)-v(ph14) v(ph3)-v(ph11) v(ph5)-v(ph13) v(ph7)-v(ph15) v(ph9)-v(ph1) v(rp6)-v(rp14) v(rp8)-v(rp0) v(rp10)-v(rp2) v(rp12)-v(rp4)
.endc
.end
