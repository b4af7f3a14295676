retimer stop edge for each of the eight selects
* cells: retimer
.include header.spice
.include cells.spice
.param period=250p
.param delay=55p
.param launch='100p+5*period'

* supply ramp, the dynamic nodes have no dc solution
Vsupply vdd 0 PWL(0 0 50p {vdd})

* eight main phases, each through an inverter like a clock converter output
* 4 fins: each phase drives eight retimers
Vphase0 source0 0 PULSE({vdd} 0 {100p+0*period/16} 15p 15p {period/2-15p} {period})
Nphase0_up c0 source0 vdd vdd pmos_rvt l=20n nfin=4
Nphase0_down c0 source0 0 0 nmos_rvt l=20n nfin=4
Vphase2 source2 0 PULSE({vdd} 0 {100p+2*period/16} 15p 15p {period/2-15p} {period})
Nphase2_up c2 source2 vdd vdd pmos_rvt l=20n nfin=4
Nphase2_down c2 source2 0 0 nmos_rvt l=20n nfin=4
Vphase4 source4 0 PULSE({vdd} 0 {100p+4*period/16} 15p 15p {period/2-15p} {period})
Nphase4_up c4 source4 vdd vdd pmos_rvt l=20n nfin=4
Nphase4_down c4 source4 0 0 nmos_rvt l=20n nfin=4
Vphase6 source6 0 PULSE({vdd} 0 {100p+6*period/16} 15p 15p {period/2-15p} {period})
Nphase6_up c6 source6 vdd vdd pmos_rvt l=20n nfin=4
Nphase6_down c6 source6 0 0 nmos_rvt l=20n nfin=4
Vphase8 source8 0 PULSE({vdd} 0 {100p+8*period/16} 15p 15p {period/2-15p} {period})
Nphase8_up c8 source8 vdd vdd pmos_rvt l=20n nfin=4
Nphase8_down c8 source8 0 0 nmos_rvt l=20n nfin=4
Vphase10 source10 0 PULSE({vdd} 0 {100p+10*period/16} 15p 15p {period/2-15p} {period})
Nphase10_up c10 source10 vdd vdd pmos_rvt l=20n nfin=4
Nphase10_down c10 source10 0 0 nmos_rvt l=20n nfin=4
Vphase12 source12 0 PULSE({vdd} 0 {100p+12*period/16} 15p 15p {period/2-15p} {period})
Nphase12_up c12 source12 vdd vdd pmos_rvt l=20n nfin=4
Nphase12_down c12 source12 0 0 nmos_rvt l=20n nfin=4
Vphase14 source14 0 PULSE({vdd} 0 {100p+14*period/16} 15p 15p {period/2-15p} {period})
Nphase14_up c14 source14 vdd vdd pmos_rvt l=20n nfin=4
Nphase14_down c14 source14 0 0 nmos_rvt l=20n nfin=4

* divider output, one period high every four periods, delay after c0
Vdivider divider_source 0 PULSE({vdd} 0 {launch+delay} 15p 15p {period-15p} {4*period})
Ndivider_up d divider_source vdd vdd pmos_rvt l=20n nfin=2
Ndivider_down d divider_source 0 0 nmos_rvt l=20n nfin=2
Vhigh high 0 {vdd}
Vlow low 0 0

* one retimer per select
Xretimer0 d c0 c2 c4 c6 c8 c10 c12 c14 high low low low low low low low stop0 vdd 0 retimer
Cload0 stop0 0 2f
Xretimer1 d c0 c2 c4 c6 c8 c10 c12 c14 low high low low low low low low stop1 vdd 0 retimer
Cload1 stop1 0 2f
Xretimer2 d c0 c2 c4 c6 c8 c10 c12 c14 low low high low low low low low stop2 vdd 0 retimer
Cload2 stop2 0 2f
Xretimer3 d c0 c2 c4 c6 c8 c10 c12 c14 low low low high low low low low stop3 vdd 0 retimer
Cload3 stop3 0 2f
Xretimer4 d c0 c2 c4 c6 c8 c10 c12 c14 low low low low high low low low stop4 vdd 0 retimer
Cload4 stop4 0 2f
Xretimer5 d c0 c2 c4 c6 c8 c10 c12 c14 low low low low low high low low stop5 vdd 0 retimer
Cload5 stop5 0 2f
Xretimer6 d c0 c2 c4 c6 c8 c10 c12 c14 low low low low low low high low stop6 vdd 0 retimer
Cload6 stop6 0 2f
Xretimer7 d c0 c2 c4 c6 c8 c10 c12 c14 low low low low low low low high stop7 vdd 0 retimer
Cload7 stop7 0 2f

.options method=trap
.tran 1p {launch+7.5*period} 0 1p uic
.meas tran launch_edge when v(c0)='vdd/2' rise=1 td={launch-30p}
.meas tran stop_edge0 when v(stop0)='vdd/2' rise=1 td={launch}
.meas tran next_edge0 when v(stop0)='vdd/2' rise=2 td={launch}
.meas tran stop_edge1 when v(stop1)='vdd/2' rise=1 td={launch}
.meas tran next_edge1 when v(stop1)='vdd/2' rise=2 td={launch}
.meas tran stop_edge2 when v(stop2)='vdd/2' rise=1 td={launch}
.meas tran next_edge2 when v(stop2)='vdd/2' rise=2 td={launch}
.meas tran stop_edge3 when v(stop3)='vdd/2' rise=1 td={launch}
.meas tran next_edge3 when v(stop3)='vdd/2' rise=2 td={launch}
.meas tran stop_edge4 when v(stop4)='vdd/2' rise=1 td={launch}
.meas tran next_edge4 when v(stop4)='vdd/2' rise=2 td={launch}
.meas tran stop_edge5 when v(stop5)='vdd/2' rise=1 td={launch}
.meas tran next_edge5 when v(stop5)='vdd/2' rise=2 td={launch}
.meas tran stop_edge6 when v(stop6)='vdd/2' rise=1 td={launch}
.meas tran next_edge6 when v(stop6)='vdd/2' rise=2 td={launch}
.meas tran stop_edge7 when v(stop7)='vdd/2' rise=1 td={launch}
.meas tran next_edge7 when v(stop7)='vdd/2' rise=2 td={launch}
.meas tran phase_edge0 when v(c0)='vdd/2' rise=1 td={launch+2*period+0*period/8-40p}
.meas tran stop_delay0_ps param='(stop_edge0-phase_edge0)/1p'
.meas tran phase_edge1 when v(c2)='vdd/2' rise=1 td={launch+2*period+1*period/8-40p}
.meas tran stop_delay1_ps param='(stop_edge1-phase_edge1)/1p'
.meas tran phase_edge2 when v(c4)='vdd/2' rise=1 td={launch+2*period+2*period/8-40p}
.meas tran stop_delay2_ps param='(stop_edge2-phase_edge2)/1p'
.meas tran phase_edge3 when v(c6)='vdd/2' rise=1 td={launch+2*period+3*period/8-40p}
.meas tran stop_delay3_ps param='(stop_edge3-phase_edge3)/1p'
.meas tran phase_edge4 when v(c8)='vdd/2' rise=1 td={launch+2*period+4*period/8-40p}
.meas tran stop_delay4_ps param='(stop_edge4-phase_edge4)/1p'
.meas tran phase_edge5 when v(c10)='vdd/2' rise=1 td={launch+2*period+5*period/8-40p}
.meas tran stop_delay5_ps param='(stop_edge5-phase_edge5)/1p'
.meas tran phase_edge6 when v(c12)='vdd/2' rise=1 td={launch+2*period+6*period/8-40p}
.meas tran stop_delay6_ps param='(stop_edge6-phase_edge6)/1p'
.meas tran phase_edge7 when v(c14)='vdd/2' rise=1 td={launch+2*period+7*period/8-40p}
.meas tran stop_delay7_ps param='(stop_edge7-phase_edge7)/1p'
.meas tran stop_step1_ps param='(stop_edge1-stop_edge0)/1p'
.meas tran stop_step2_ps param='(stop_edge2-stop_edge1)/1p'
.meas tran stop_step3_ps param='(stop_edge3-stop_edge2)/1p'
.meas tran stop_step4_ps param='(stop_edge4-stop_edge3)/1p'
.meas tran stop_step5_ps param='(stop_edge5-stop_edge4)/1p'
.meas tran stop_step6_ps param='(stop_edge6-stop_edge5)/1p'
.meas tran stop_step7_ps param='(stop_edge7-stop_edge6)/1p'
.meas tran repeat0_cycles param='(next_edge0-stop_edge0)/period'
.meas tran repeat1_cycles param='(next_edge1-stop_edge1)/period'
.meas tran repeat2_cycles param='(next_edge2-stop_edge2)/period'
.meas tran repeat3_cycles param='(next_edge3-stop_edge3)/period'
.meas tran repeat4_cycles param='(next_edge4-stop_edge4)/period'
.meas tran repeat5_cycles param='(next_edge5-stop_edge5)/period'
.meas tran repeat6_cycles param='(next_edge6-stop_edge6)/period'
.meas tran repeat7_cycles param='(next_edge7-stop_edge7)/period'
.end
