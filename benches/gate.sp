gate: one phase path at 4.0 GHz, its enable stepped across the edges of the phase

.param period=250p swing=0.29
.include header.spice
.include cells.spice

* supplies
vsupply vdd 0 {vdd}
vdriver vdd_driver 0 {vdd}

* ring-like differential drive, the ring's swing below the supply through 1 kohm
vpdrive pdrive 0 sin({vdd-swing/2} {swing/2} {1/period})
vndrive ndrive 0 sin({vdd-swing/2} {-swing/2} {1/period})
rp pdrive inp 1k
rn ndrive inn 1k

* enable from a code driver, its input low for an open gate
venable en_n 0 {vdd}
xdriver en_n en vdd_driver 0 code_driver

xpath inp inn en out vdd 0 phase_path
cload out 0 {1f*cscale}

.tran 1p 3n 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(xpath.phase) v(en) v(out)
.endc
.end
