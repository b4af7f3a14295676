bb_comparator threshold against the input edge offset in each chop state

* edge timing
.param period=250p edge=15p start=100p preset=30p
* @offsets

* @includes

* supply and enable
* The latches have no DC operating point at ss cold, so the run starts from zero under a
* supply ramp (uic) and the first pair of edges only presets them.
vsupply supply 0 pwl(0 0 10p {vdd})
venable enable 0 {vdd}
vchop0 chop0 0 0
vchop1 chop1 0 {vdd}

* @case
* edges of CASE, inverted by the drivers: r early by preset, test, c early by preset, test
vc_CASE cdrive_CASE 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
vr_CASE rdrive_CASE 0 pwl(0 {vdd}
+ {start-preset} {vdd} {start-preset+edge} 0 {start-preset+period/2} 0 {start-preset+period/2+edge} {vdd}
+ {start+period-offset_CASE} {vdd} {start+period-offset_CASE+edge} 0
+ {start+1.5*period-offset_CASE} 0 {start+1.5*period-offset_CASE+edge} {vdd}
+ {start+2*period+preset} {vdd} {start+2*period+preset+edge} 0
+ {start+2.5*period+preset} 0 {start+2.5*period+preset+edge} {vdd}
+ {start+3*period-offset_CASE} {vdd} {start+3*period-offset_CASE+edge} 0
+ {start+3.5*period-offset_CASE} 0 {start+3.5*period-offset_CASE+edge} {vdd})

* drivers of CASE
* 6 fins, the drive of the clock converter output stage. An slvt stage driven straight from
* the source stalled the solver at ff, so the stage is lvt.
Npc_CASE c_CASE cdrive_CASE supply supply pmos_lvt l=20n nfin=6
Nnc_CASE c_CASE cdrive_CASE 0 0 nmos_lvt l=20n nfin=6
Npr_CASE r_CASE rdrive_CASE supply supply pmos_lvt l=20n nfin=6
Nnr_CASE r_CASE rdrive_CASE 0 0 nmos_lvt l=20n nfin=6
Cc_CASE c_CASE 0 {1f*cscale}
Cr_CASE r_CASE 0 {1f*cscale}

* comparator of CASE
x_CASE r_CASE c_CASE CHOP enable out_CASE supply 0 CELL
.meas tran first_CASE find v(out_CASE) at={start+1.8*period}
.meas tran second_CASE find v(out_CASE) at={start+3.8*period}
* @end

.tran 1p {start+4*period} 0 2p uic
.end
