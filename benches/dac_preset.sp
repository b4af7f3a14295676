fine dac reference alone at code 0 into the replica bias, started from a guess of its slow nodes or from the end of a run before
.param push=1 hold0=0.27 smooth0=0.27 tune0=0.27
.include header.spice
.include cells.spice

* supply
vsupply supply 0 {vdd*push}

* reference clock
* @clock

* dac at code 0 into the replica bias
xdac ctl 0 0 0 0 0 0 0 dac_ref supply 0 fine_dac
xbias ctl vbn vbp supply 0 replica_bias

* slow nodes of the reference from the guess, the rest from the operating point
.ic v(xdac.hold)={hold0} v(xdac.smooth)={smooth0} v(xdac.tune)={tune0}

.tran 1p 320n 0 5p
.control
set wr_singlescale
set wr_vecnames
run
wrdata dac_preset.txt v(xdac.hold) v(xdac.smooth) v(xdac.tune)
.endc
.end
