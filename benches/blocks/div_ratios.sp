divider ratios 12 to 16 at 4 GHz
* cells: div23 divider
.include header.spice
.include cells.spice
.param period=250p

* supply ramp, the dynamic nodes have no dc solution
Vsupply vdd 0 PWL(0 0 50p {vdd})

* clock through a converter-like inverter, one per divider
Vsource source 0 PULSE(0 {vdd} 0 15p 15p {period/2-15p} {period})
Vhigh high 0 {vdd}
Vlow low 0 0

Nsource12_up clk12 source vdd vdd pmos_rvt l=20n nfin=2
Nsource12_down clk12 source 0 0 nmos_rvt l=20n nfin=2
Cclk12 clk12 0 {0.15f*cscale}
Xdivider12 clk12 low low high high low low out12 vdd 0 divider
Cload12 out12 0 1f

Nsource13_up clk13 source vdd vdd pmos_rvt l=20n nfin=2
Nsource13_down clk13 source 0 0 nmos_rvt l=20n nfin=2
Cclk13 clk13 0 {0.15f*cscale}
Xdivider13 clk13 high low high high low low out13 vdd 0 divider
Cload13 out13 0 1f

Nsource14_up clk14 source vdd vdd pmos_rvt l=20n nfin=2
Nsource14_down clk14 source 0 0 nmos_rvt l=20n nfin=2
Cclk14 clk14 0 {0.15f*cscale}
Xdivider14 clk14 low high high high low low out14 vdd 0 divider
Cload14 out14 0 1f

Nsource15_up clk15 source vdd vdd pmos_rvt l=20n nfin=2
Nsource15_down clk15 source 0 0 nmos_rvt l=20n nfin=2
Cclk15 clk15 0 {0.15f*cscale}
Xdivider15 clk15 high high high high low low out15 vdd 0 divider
Cload15 out15 0 1f

Nsource16_up clk16 source vdd vdd pmos_rvt l=20n nfin=2
Nsource16_down clk16 source 0 0 nmos_rvt l=20n nfin=2
Cclk16 clk16 0 {0.15f*cscale}
Xdivider16 clk16 low low low low high low out16 vdd 0 divider
Cload16 out16 0 1f

.options method=trap
.tran 2p {60*period} 0 2p uic
.meas tran first12 when v(out12)='vdd/2' rise=2
.meas tran second12 when v(out12)='vdd/2' rise=3
.meas tran ratio12 param='(second12-first12)/period'
.meas tran first13 when v(out13)='vdd/2' rise=2
.meas tran second13 when v(out13)='vdd/2' rise=3
.meas tran ratio13 param='(second13-first13)/period'
.meas tran first14 when v(out14)='vdd/2' rise=2
.meas tran second14 when v(out14)='vdd/2' rise=3
.meas tran ratio14 param='(second14-first14)/period'
.meas tran first15 when v(out15)='vdd/2' rise=2
.meas tran second15 when v(out15)='vdd/2' rise=3
.meas tran ratio15 param='(second15-first15)/period'
.meas tran first16 when v(out16)='vdd/2' rise=2
.meas tran second16 when v(out16)='vdd/2' rise=3
.meas tran ratio16 param='(second16-first16)/period'
.end
