spacing measurement: the clocking block at held codes with its 16 samplers, odd gates open and then closed

.include header.spice
.include cells.spice

* supply
vsupply supply 0 pwl(0 0 100p {vdd})

* control pins, each driver inverts
* @controls

* @mismatch

* clocking block
* @clocking

* @samplers

* The divider, prescaler and retimer hold dynamic nodes and leave the block no operating point,
* so the run powers up from zero with a kick into the ring once the bias is up.
* @start

.tran 1p 8n 0 5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(xcore.ph0)-v(xcore.ph8) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8) v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15)
.endc
.end
