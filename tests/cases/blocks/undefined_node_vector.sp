rc step whose measure names a vector that does not exist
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
.control
run
let delay = v(nowhere) - v(load)
print delay
.endc
.end
