band hops of the transistor oscillator with all its loads

.param hop_up=7.5n hop_down=14.3n

* corner and cells
.include corner.sp
.include cells.sp

* supply
vsupply supply 0 pwl(0 0 100p {vdd})

* codes about each hop, sampler loads and ring start
.include codes.sp

* ring and code drivers only
.save v(xcore.ph0) v(xcore.ph8) v(xcore.band0) v(xcore.band1) v(xcore.band2) v(xcore.band3)
+ v(xcore.fine0) v(xcore.fine1) v(xcore.fine2) v(xcore.fine3) v(xcore.fine4) v(xcore.fine5)

.tran 1p 18.6n 0 3p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata hops.txt v(xcore.ph0)-v(xcore.ph8) v(xcore.band0) v(xcore.band1) v(xcore.band2) v(xcore.band3) v(xcore.fine0) v(xcore.fine1) v(xcore.fine2) v(xcore.fine3) v(xcore.fine4) v(xcore.fine5)
.endc
.end
