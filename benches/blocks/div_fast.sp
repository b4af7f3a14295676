divider at ratio 16 at 1.2 times the top oscillator frequency
* cells: div23 divider
.include header.spice
.include cells.spice
.param period=208.3p
.param release='24*period+60p'

* supply ramp, the dynamic nodes have no dc solution
Vsupply vdd 0 PWL(0 0 50p {vdd})

* clock through a converter-like inverter
Vsource source 0 PULSE(0 {vdd} 0 15p 15p {period/2-15p} {period})
Nsource_up clk source vdd vdd pmos_rvt l=20n nfin=2
Nsource_down clk source 0 0 nmos_rvt l=20n nfin=2
Cclk clk 0 {0.15f*cscale}

Vrestart restart 0 PWL(0 {vdd} {release} {vdd} {release+15p} 0)
Vr0 r0 0 0
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Vr4 r4 0 {vdd}
Xdivider clk r0 r1 r2 r3 r4 restart out vdd 0 divider
Cload out 0 1f

.options method=trap
.tran 2p {release+60*period} 0 2p uic
.meas tran parked_max max v(out) from={release-2*period} to={release}
.meas tran sample_edge when v(clk)='vdd/2' rise=1 td={release}
.meas tran first_edge when v(out)='vdd/2' rise=1 td={release}
.meas tran second_edge when v(out)='vdd/2' rise=2 td={release}
.meas tran third_edge when v(out)='vdd/2' rise=3 td={release}
.meas tran latency_cycles param='(first_edge-sample_edge)/period'
.meas tran ratio param='(third_edge-second_edge)/period'
.meas tran clk_to_out_ps param='(first_edge-sample_edge-16*period)/1p'
.end
