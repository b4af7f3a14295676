fine dac reference settled alone, for the presets of the benches' decks
.param push=1
.include header.spice
.include cells.spice

* supply
vsupply supply 0 pwl(0 0 100p {vdd*push})

* reference clock
* @clock

* dac at code 0 into the replica bias
xdac ctl 0 0 0 0 0 0 0 dac_ref supply 0 fine_dac
xbias ctl vbn vbp supply 0 replica_bias

.tran 10p 2u 0 20p uic
.meas tran preset_vref find v(xdac.vref) at=1.99u
.meas tran preset_bias find v(xdac.bias) at=1.99u
.end
