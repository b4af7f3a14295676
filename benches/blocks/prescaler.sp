prescaler at 1.2 times the top oscillator frequency
* cells: prescaler
.include header.spice
.include cells.spice
.param period=208.3p

* supply ramp, the dynamic nodes have no dc solution
Vsupply vdd 0 PWL(0 0 50p {vdd})

* clock through a converter-like inverter
Vsource source 0 PULSE(0 {vdd} 0 15p 15p {period/2-15p} {period})
Nsource_up clk source vdd vdd pmos_rvt l=20n nfin=2
Nsource_down clk source 0 0 nmos_rvt l=20n nfin=2
Cclk clk 0 {0.15f*cscale}

Xprescaler clk out vdd 0 prescaler
Cload out 0 2f

.options method=trap
.tran 1p {24*period} 0 1p uic
.meas tran edge1 when v(out)='vdd/2' rise=2
.meas tran edge2 when v(out)='vdd/2' rise=3
.meas tran edge3 when v(out)='vdd/2' rise=4
.meas tran high_time trig v(out) val='vdd/2' rise=3 targ v(out) val='vdd/2' fall=3
.meas tran ratio param='(edge3-edge1)/(2*period)'
.meas tran duty param='high_time/(4*period)'
.end
