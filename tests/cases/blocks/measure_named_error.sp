rc step with a measure whose name starts with error
* cells: code_driver
.include header.spice
.include cells.spice

* step through an inverter into an rc load
vsupply vdd 0 {vdd}
vin in 0 pwl(0 {vdd} 20p {vdd} 30p 0)
xdrive in out vdd 0 code_driver
rload out load 10k
cload load 0 1f

.tran 1p 200p
.meas tran error_delay trig v(in) val='vdd/2' fall=1 targ v(load) val='vdd/2' rise=1
.end
