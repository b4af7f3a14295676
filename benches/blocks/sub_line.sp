sub line on the ring at one band, fine and trim code with every node load
* cells: delay_cell band_bank sub_band_bank fine_dac replica_bias code_driver dco trim_bank sub_cell sub_line ref_buffer
.include header.spice
.include cells.spice

.param band=3 fine=32 dither=0 trim=32
.param bit_b0='band-2*floor(band/2)' bit_b1='floor(band/2)-2*floor(band/4)'
.param bit_b2='floor(band/4)-2*floor(band/8)' bit_b3='floor(band/8)'
.param bit_f0='fine-2*floor(fine/2)' bit_f1='floor(fine/2)-2*floor(fine/4)'
.param bit_f2='floor(fine/4)-2*floor(fine/8)' bit_f3='floor(fine/8)-2*floor(fine/16)'
.param bit_f4='floor(fine/16)-2*floor(fine/32)' bit_f5='floor(fine/32)'
.param bit_t0='trim-2*floor(trim/2)' bit_t1='floor(trim/2)-2*floor(trim/4)'
.param bit_t2='floor(trim/4)-2*floor(trim/8)' bit_t3='floor(trim/8)-2*floor(trim/16)'
.param bit_t4='floor(trim/16)-2*floor(trim/32)' bit_t5='floor(trim/32)'

vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vsub vdd_sub 0 {vdd}

* code drivers, inputs low for a set bit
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
vdith ndith 0 {vdd*(1-dither)}
Xdrive_b0 nb0 b0 vdd 0 code_driver
Xdrive_b1 nb1 b1 vdd 0 code_driver
Xdrive_b2 nb2 b2 vdd 0 code_driver
Xdrive_b3 nb3 b3 vdd 0 code_driver
Xdrive_f0 nf0 f0 vdd 0 code_driver
Xdrive_f1 nf1 f1 vdd 0 code_driver
Xdrive_f2 nf2 f2 vdd 0 code_driver
Xdrive_f3 nf3 f3 vdd 0 code_driver
Xdrive_f4 nf4 f4 vdd 0 code_driver
Xdrive_f5 nf5 f5 vdd 0 code_driver
Xdrive_dith ndith dith vdd 0 code_driver

* one driver a trim bit, shared by the four pairs in this bench
vt0 nt0 0 {vdd*(1-bit_t0)}
vt1 nt1 0 {vdd*(1-bit_t1)}
vt2 nt2 0 {vdd*(1-bit_t2)}
vt3 nt3 0 {vdd*(1-bit_t3)}
vt4 nt4 0 {vdd*(1-bit_t4)}
vt5 nt5 0 {vdd*(1-bit_t5)}
Xdrive_t0 nt0 t0 vdd 0 code_driver
Xdrive_t1 nt1 t1 vdd 0 code_driver
Xdrive_t2 nt2 t2 vdd 0 code_driver
Xdrive_t3 nt3 t3 vdd 0 code_driver
Xdrive_t4 nt4 t4 vdd 0 code_driver
Xdrive_t5 nt5 t5 vdd 0 code_driver

* oscillator and sub line on their own supply sources
Xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 dith dac_ref vdd_core 0 dco

* reference clock of the fine dac
* This deck has no presets, so the dac reference settles from zero over about a microsecond and
* the ring runs off its settled frequency before that.
vdac_clock dac_clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 1.96n 4n)
rdac_clock dac_clock_source dac_clock_pin {200*rscale}
cdac_clock dac_clock_pin 0 {5f*cscale}
xdac_clock dac_clock_pin dac_ref vdd 0 ref_buffer
Xsub_line ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 ph1 ph3 ph5 ph7 ph9 ph11 ph13 ph15
+ rp0 rp2 rp4 rp6 rp8 rp10 rp12 rp14 vbn vbp b0 b1 b2 b3
+ t0 t1 t2 t3 t4 t5 t0 t1 t2 t3 t4 t5 t0 t1 t2 t3 t4 t5 t0 t1 t2 t3 t4 t5 vdd_sub 0 sub_line

* four converter inputs a node at 0.5 fF each
Cload_ph0 ph0 0 2f
Cload_ph1 ph1 0 2f
Cload_ph2 ph2 0 2f
Cload_ph3 ph3 0 2f
Cload_ph4 ph4 0 2f
Cload_ph5 ph5 0 2f
Cload_ph6 ph6 0 2f
Cload_ph7 ph7 0 2f
Cload_ph8 ph8 0 2f
Cload_ph9 ph9 0 2f
Cload_ph10 ph10 0 2f
Cload_ph11 ph11 0 2f
Cload_ph12 ph12 0 2f
Cload_ph13 ph13 0 2f
Cload_ph14 ph14 0 2f
Cload_ph15 ph15 0 2f
Cload_rp0 rp0 0 2f
Cload_rp2 rp2 0 2f
Cload_rp4 rp4 0 2f
Cload_rp6 rp6 0 2f
Cload_rp8 rp8 0 2f
Cload_rp10 rp10 0 2f
Cload_rp12 rp12 0 2f
Cload_rp14 rp14 0 2f

* Start from the balanced operating point with a small kick. A frozen wave leaves the band
* and trim caps charged off their mean for several nanoseconds.
ikick ph0 ph8 pulse(0 100u 10p 5p 5p 20p 1)

.tran 1p 5n 0 2p
.meas tran t_first when v(ph0)=v(ph8) rise=6
.meas tran t_last when v(ph0)=v(ph8) rise=12
.meas tran freq_ghz param='6/(t_last-t_first)/1e9'
.meas tran t_ph0 when v(ph0)=v(ph8) rise=12
.meas tran t_ph3 when v(ph3)=v(ph11) rise=12
.meas tran t_ph6 when v(ph6)=v(ph14) rise=12
.meas tran t_rp6 when v(rp6)=v(rp14) rise=12
* the crossing counts can differ by whole periods after start-up, so delays are taken modulo T
.meas tran sub_cycles param='(t_ph3-t_ph0)*freq_ghz*1e9'
.meas tran sub_over_t16 param='16*(sub_cycles-floor(sub_cycles))'
.meas tran ring3_cycles param='(t_ph6-t_ph0)*freq_ghz*1e9'
.meas tran ring3_over_t16 param='16*(ring3_cycles-floor(ring3_cycles))'
.meas tran pair_cycles param='(t_rp6-t_ph0)*freq_ghz*1e9'
.meas tran pair_over_t16 param='16*(pair_cycles-floor(pair_cycles))'
.meas tran error_cycles param='(t_rp6-t_ph6)*freq_ghz*1e9'
.meas tran pair_error_ps param='(error_cycles-floor(error_cycles+0.5))*1e3/freq_ghz'
.meas tran ph0_max max v(ph0) from=4n to=5n
.meas tran ph0_min min v(ph0) from=4n to=5n
.meas tran ring_swing_v param='ph0_max-ph0_min'
.meas tran ph3_max max v(ph3) from=4n to=5n
.meas tran ph3_min min v(ph3) from=4n to=5n
.meas tran sub_swing_v param='ph3_max-ph3_min'
.meas tran sub_common_mode_v param='(ph3_max+ph3_min)/2'
.meas tran core_current avg i(vcore) from=3n to=5n
.meas tran core_mw param='-core_current*vdd*1e3'
.meas tran sub_current avg i(vsub) from=3n to=5n
.meas tran sub_line_mw param='-sub_current*vdd*1e3'
.end
