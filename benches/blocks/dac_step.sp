fine code stepped from 16 to 48 on a ring at one band after a settled start
* cells: delay_cell band_bank sub_band_bank trim_bank fine_dac replica_bias code_driver dco sub_cell sub_line ref_buffer
.include header.spice
.include cells.spice

.param band=3 step=6n
.param bit_b0='band-2*floor(band/2)' bit_b1='floor(band/2)-2*floor(band/4)'
.param bit_b2='floor(band/4)-2*floor(band/8)' bit_b3='floor(band/8)'

vsupply vdd 0 {vdd}

* code drivers, inputs low for a set bit, fine 16 and then 48 at the step
vb0 nb0 0 {vdd*(1-bit_b0)}
vb1 nb1 0 {vdd*(1-bit_b1)}
vb2 nb2 0 {vdd*(1-bit_b2)}
vb3 nb3 0 {vdd*(1-bit_b3)}
vf0 nf0 0 {vdd}
vf1 nf1 0 {vdd}
vf2 nf2 0 {vdd}
vf3 nf3 0 {vdd}
vf4 nf4 0 0
vf5 nf5 0 pwl(0 {vdd} {step} {vdd} {step+10p} 0)
vdith ndith 0 {vdd}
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

* oscillator
Xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 dith dac_ref vdd 0 dco

* reference clock of the fine dac
* This deck has no presets, so the dac reference settles from zero over about a microsecond and
* the ring runs off its settled frequency before that.
vdac_clock dac_clock_source 0 pulse(0 {vdd} 0.5n 40p 40p 1.96n 4n)
rdac_clock dac_clock_source dac_clock_pin {200*rscale}
cdac_clock dac_clock_pin 0 {5f*cscale}
xdac_clock dac_clock_pin dac_ref vdd 0 ref_buffer

* sub line with its replicas at trim 32
vtrim_high trim_high 0 {vdd}
Xsub ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 ph1 ph3 ph5 ph7 ph9 ph11 ph13 ph15
+ rp0 rp2 rp4 rp6 rp8 rp10 rp12 rp14 vbn vbp b0 b1 b2 b3
+ 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high
+ 0 0 0 0 0 trim_high 0 0 0 0 0 trim_high vdd 0 sub_line

* four converter inputs a node at 0.5 fF each, even and odd phases
Cload0 ph0 0 2f
Cload2 ph2 0 2f
Cload4 ph4 0 2f
Cload6 ph6 0 2f
Cload8 ph8 0 2f
Cload10 ph10 0 2f
Cload12 ph12 0 2f
Cload14 ph14 0 2f
Cload1 ph1 0 2f
Cload3 ph3 0 2f
Cload5 ph5 0 2f
Cload7 ph7 0 2f
Cload9 ph9 0 2f
Cload11 ph11 0 2f
Cload13 ph13 0 2f
Cload15 ph15 0 2f

* start from a frozen wave so the ring needs no noise to start
.ic v(ph0)=0.7 v(ph2)=0.7 v(ph4)=0.4 v(ph6)=0.4 v(ph8)=0.4 v(ph10)=0.4 v(ph12)=0.7 v(ph14)=0.7

.tran 1p 20n 0 2p

* ring frequency over three periods from each time
.meas tran first_before when v(ph0)=v(ph8) rise=1 td=4.9n
.meas tran last_before when v(ph0)=v(ph8) rise=4 td=4.9n
.meas tran f_before_ghz param='3/(last_before-first_before)/1e9'
.meas tran first_step when v(ph0)=v(ph8) rise=1 td=6.0n
.meas tran last_step when v(ph0)=v(ph8) rise=4 td=6.0n
.meas tran f_step_ghz param='3/(last_step-first_step)/1e9'
.meas tran first_window when v(ph0)=v(ph8) rise=1 td=6.4n
.meas tran last_window when v(ph0)=v(ph8) rise=4 td=6.4n
.meas tran f_window_ghz param='3/(last_window-first_window)/1e9'
.meas tran first_t7 when v(ph0)=v(ph8) rise=1 td=7.0n
.meas tran last_t7 when v(ph0)=v(ph8) rise=4 td=7.0n
.meas tran f_t7_ghz param='3/(last_t7-first_t7)/1e9'
.meas tran first_t7_5 when v(ph0)=v(ph8) rise=1 td=7.5n
.meas tran last_t7_5 when v(ph0)=v(ph8) rise=4 td=7.5n
.meas tran f_t7_5_ghz param='3/(last_t7_5-first_t7_5)/1e9'
.meas tran first_t8_5 when v(ph0)=v(ph8) rise=1 td=8.5n
.meas tran last_t8_5 when v(ph0)=v(ph8) rise=4 td=8.5n
.meas tran f_t8_5_ghz param='3/(last_t8_5-first_t8_5)/1e9'
.meas tran first_t10 when v(ph0)=v(ph8) rise=1 td=10.0n
.meas tran last_t10 when v(ph0)=v(ph8) rise=4 td=10.0n
.meas tran f_t10_ghz param='3/(last_t10-first_t10)/1e9'
.meas tran first_t12 when v(ph0)=v(ph8) rise=1 td=12.0n
.meas tran last_t12 when v(ph0)=v(ph8) rise=4 td=12.0n
.meas tran f_t12_ghz param='3/(last_t12-first_t12)/1e9'
.meas tran first_t15 when v(ph0)=v(ph8) rise=1 td=15.0n
.meas tran last_t15 when v(ph0)=v(ph8) rise=4 td=15.0n
.meas tran f_t15_ghz param='3/(last_t15-first_t15)/1e9'
.meas tran first_settled when v(ph0)=v(ph8) rise=1 td=18.9n
.meas tran last_settled when v(ph0)=v(ph8) rise=4 td=18.9n
.meas tran f_settled_ghz param='3/(last_settled-first_settled)/1e9'

* fine gain from the standard window and after the settled end
.meas tran gain_window_mhz param='(f_window_ghz-f_before_ghz)*1e3/32'
.meas tran gain_settled_mhz param='(f_settled_ghz-f_before_ghz)*1e3/32'
.meas tran gain_error_pct param='100*(gain_window_mhz/gain_settled_mhz-1)'

* bias nodes around the step
.meas tran vref_5_9 find v(xdco.xdac.vref) at=5.9n
.meas tran vref_6_05 find v(xdco.xdac.vref) at=6.05n
.meas tran vref_6_2 find v(xdco.xdac.vref) at=6.2n
.meas tran vref_6_5 find v(xdco.xdac.vref) at=6.5n
.meas tran vref_7_5 find v(xdco.xdac.vref) at=7.5n
.meas tran vref_10 find v(xdco.xdac.vref) at=10.0n
.meas tran vref_20 find v(xdco.xdac.vref) at=19.9n
.meas tran source_gate_5_9 find v(xdco.xdac.source_gate) at=5.9n
.meas tran source_gate_6_05 find v(xdco.xdac.source_gate) at=6.05n
.meas tran source_gate_6_2 find v(xdco.xdac.source_gate) at=6.2n
.meas tran source_gate_6_5 find v(xdco.xdac.source_gate) at=6.5n
.meas tran source_gate_7_5 find v(xdco.xdac.source_gate) at=7.5n
.meas tran source_gate_10 find v(xdco.xdac.source_gate) at=10.0n
.meas tran source_gate_20 find v(xdco.xdac.source_gate) at=19.9n
.meas tran ctl_5_9 find v(xdco.ctl) at=5.9n
.meas tran ctl_6_05 find v(xdco.ctl) at=6.05n
.meas tran ctl_6_2 find v(xdco.ctl) at=6.2n
.meas tran ctl_6_5 find v(xdco.ctl) at=6.5n
.meas tran ctl_7_5 find v(xdco.ctl) at=7.5n
.meas tran ctl_10 find v(xdco.ctl) at=10.0n
.meas tran ctl_20 find v(xdco.ctl) at=19.9n
.meas tran vbp_5_9 find v(vbp) at=5.9n
.meas tran vbp_6_05 find v(vbp) at=6.05n
.meas tran vbp_6_2 find v(vbp) at=6.2n
.meas tran vbp_6_5 find v(vbp) at=6.5n
.meas tran vbp_7_5 find v(vbp) at=7.5n
.meas tran vbp_10 find v(vbp) at=10.0n
.meas tran vbp_20 find v(vbp) at=19.9n
.meas tran vbn_5_9 find v(vbn) at=5.9n
.meas tran vbn_6_05 find v(vbn) at=6.05n
.meas tran vbn_6_2 find v(vbn) at=6.2n
.meas tran vbn_6_5 find v(vbn) at=6.5n
.meas tran vbn_7_5 find v(vbn) at=7.5n
.meas tran vbn_10 find v(vbn) at=10.0n
.meas tran vbn_20 find v(vbn) at=19.9n
.end
