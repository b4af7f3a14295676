behavioural closed loop around the loop logic

.param f_base=3.808e9 kdco=6e6 lsb=6p ref_delay=1n release=0.5n ref_shift=0 shift_edge=1000 period_after=4n

* reference, moved earlier by ref_shift and running at period_after from edge shift_edge on
vref ref_before 0 pulse(0 1 {ref_delay} 1p 1p 1.999n 4n)
vref_step ref_after 0 pulse(0 1 {ref_delay-ref_shift+(shift_edge-1)*(4n-period_after)} 1p 1p {period_after/2-1p}
+ {period_after})
vselect select 0 pulse(0 1 {ref_delay+(shift_edge-0.25)*4n} 1p 1p 1 2)
bref ref_a 0 v={v(select) > 0.5 ? v(ref_after) : v(ref_before)}
vreset reset_a 0 pwl(0 0 {release} 0 {release+1p} 1)
vzero zero_a 0 0
aref [ref_a reset_a zero_a] [ref_d reset_d zero] to_digital
.model to_digital adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* logic
alogic [zero zero zero zero zero tdc15 tdc14 tdc13 tdc12 tdc11 tdc10 tdc9 tdc8 tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 reset_d sd_d ref_d] [restart_n ratio_n4 ratio_n3 ratio_n2 ratio_n1 ratio_n0 rsel_n7 rsel_n6 rsel_n5 rsel_n4 rsel_n3 rsel_n2 rsel_n1 rsel_n0 cmp_en_n chop_n gate_n7 gate_n6 gate_n5 gate_n4 gate_n3 gate_n2 gate_n1 gate_n0 trim_n23 trim_n22 trim_n21 trim_n20 trim_n19 trim_n18 trim_n17 trim_n16 trim_n15 trim_n14 trim_n13 trim_n12 trim_n11 trim_n10 trim_n9 trim_n8 trim_n7 trim_n6 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 dither_n fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 band_n3 band_n2 band_n1 band_n0] logic
.model logic d_cosim simulation="./hanvern_cosim.so" delay=20p

* fine code and dither to the oscillator control (1 V a gigahertz above 1 GHz)
afine [fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 dither_n] [fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 dither_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
bcode code 0 v={1*(1-v(fine_a0)) + 2*(1-v(fine_a1)) + 4*(1-v(fine_a2)) + 8*(1-v(fine_a3)) + 16*(1-v(fine_a4)) + 32*(1-v(fine_a5)) + (1-v(dither_a))}
bcontrol control 0 v={(f_base + kdco*v(code) - 1e9)/1e9}

* oscillator, prescaler and divider
adco control dco dco_model
.model dco_model d_osc cntl_array=[0 10] freq_array=[1e9 11e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p
asd dco sd_d prescaler
.model prescaler d_fdiv div_factor=4 high_cycles=2 i_count=0
agate [dco restart_n] dco_gated restart_gate
.model restart_gate d_and rise_delay=1p fall_delay=1p input_load=0
adivider dco_gated stop_d divider
.model divider d_fdiv div_factor=16 high_cycles=8 i_count=0

* time-to-digital converter
adelay0 ref_d tap0 tdc_tap
adelay1 tap0 tap1 tdc_tap
adelay2 tap1 tap2 tdc_tap
adelay3 tap2 tap3 tdc_tap
adelay4 tap3 tap4 tdc_tap
adelay5 tap4 tap5 tdc_tap
adelay6 tap5 tap6 tdc_tap
adelay7 tap6 tap7 tdc_tap
adelay8 tap7 tap8 tdc_tap
adelay9 tap8 tap9 tdc_tap
adelay10 tap9 tap10 tdc_tap
adelay11 tap10 tap11 tdc_tap
adelay12 tap11 tap12 tdc_tap
adelay13 tap12 tap13 tdc_tap
adelay14 tap13 tap14 tdc_tap
adelay15 tap14 tap15 tdc_tap
.model tdc_tap d_buffer rise_delay={lsb} fall_delay={lsb} input_load=0
aflop0 tap0 stop_d null null tdc0 null tdc_flop
aflop1 tap1 stop_d null null tdc1 null tdc_flop
aflop2 tap2 stop_d null null tdc2 null tdc_flop
aflop3 tap3 stop_d null null tdc3 null tdc_flop
aflop4 tap4 stop_d null null tdc4 null tdc_flop
aflop5 tap5 stop_d null null tdc5 null tdc_flop
aflop6 tap6 stop_d null null tdc6 null tdc_flop
aflop7 tap7 stop_d null null tdc7 null tdc_flop
aflop8 tap8 stop_d null null tdc8 null tdc_flop
aflop9 tap9 stop_d null null tdc9 null tdc_flop
aflop10 tap10 stop_d null null tdc10 null tdc_flop
aflop11 tap11 stop_d null null tdc11 null tdc_flop
aflop12 tap12 stop_d null null tdc12 null tdc_flop
aflop13 tap13 stop_d null null tdc13 null tdc_flop
aflop14 tap14 stop_d null null tdc14 null tdc_flop
aflop15 tap15 stop_d null null tdc15 null tdc_flop
.model tdc_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* edges for the measurement
aprobe [ref_d stop_d] [ref_m stop_m] to_analog

.tran 1p 120n 0 2p
.control
run
wrdata edges.txt v(ref_m) v(stop_m) v(code)
.endc
.end
