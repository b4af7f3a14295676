ring oscillator at one band and fine code with every ring-node load
* cells: delay_cell band_bank fine_dac replica_bias code_driver dco ref_buffer
.include header.spice
.include cells.spice

.param band=3 fine=32 dither=0
.param bit_b0='band-2*floor(band/2)' bit_b1='floor(band/2)-2*floor(band/4)'
.param bit_b2='floor(band/4)-2*floor(band/8)' bit_b3='floor(band/8)'
.param bit_f0='fine-2*floor(fine/2)' bit_f1='floor(fine/2)-2*floor(fine/4)'
.param bit_f2='floor(fine/4)-2*floor(fine/8)' bit_f3='floor(fine/8)-2*floor(fine/16)'
.param bit_f4='floor(fine/16)-2*floor(fine/32)' bit_f5='floor(fine/32)'

vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}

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

* oscillator on its own supply source to read the core power
Xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 dith dac_ref vdd_core 0 dco

* reference clock of the fine dac
* This deck has no presets, so the dac reference settles from zero over about a microsecond and
* the ring runs off its settled frequency before that.
vdac_clock dac_clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 1.96n 4n)
rdac_clock dac_clock_source dac_clock_pin {200*rscale}
cdac_clock dac_clock_pin 0 {5f*cscale}
xdac_clock dac_clock_pin dac_ref vdd 0 ref_buffer

* sub cell inputs, each a delay cell with a sub-sized output load
Xsub0 ph0 ph8 s3 s11 vbn vbp vdd 0 delay_cell
Xsub1 ph2 ph10 s5 s13 vbn vbp vdd 0 delay_cell
Xsub2 ph4 ph12 s7 s15 vbn vbp vdd 0 delay_cell
Xsub3 ph6 ph14 s9 s1 vbn vbp vdd 0 delay_cell
Cs3 s3 0 {80f*cscale}
Cs11 s11 0 {80f*cscale}
Cs5 s5 0 {80f*cscale}
Cs13 s13 0 {80f*cscale}
Cs7 s7 0 {80f*cscale}
Cs15 s15 0 {80f*cscale}
Cs9 s9 0 {80f*cscale}
Cs1 s1 0 {80f*cscale}

* four converter inputs a node at 0.5 fF each
Cload0 ph0 0 2f
Cload2 ph2 0 2f
Cload4 ph4 0 2f
Cload6 ph6 0 2f
Cload8 ph8 0 2f
Cload10 ph10 0 2f
Cload12 ph12 0 2f
Cload14 ph14 0 2f

* start from a frozen wave so the ring needs no noise to start
.ic v(ph0)=0.7 v(ph2)=0.7 v(ph4)=0.4 v(ph6)=0.4 v(ph8)=0.4 v(ph10)=0.4 v(ph12)=0.7 v(ph14)=0.7

.tran 1p 6n 0 2p
.meas tran t_first when v(ph0)=v(ph8) rise=4
.meas tran t_last when v(ph0)=v(ph8) rise=10
.meas tran freq_ghz param='6/(t_last-t_first)/1e9'
.meas tran ph0_max max v(ph0) from=4n to=6n
.meas tran ph0_min min v(ph0) from=4n to=6n
.meas tran swing_v param='ph0_max-ph0_min'
.meas tran common_mode_v param='(ph0_max+ph0_min)/2'
.meas tran core_current avg i(vcore) from=4n to=6n
.meas tran core_mw param='-core_current*vdd*1e3'
.meas tran vbp_v avg v(vbp) from=4n to=6n
.meas tran vbn_v avg v(vbn) from=4n to=6n
.end
