supply power of every analog block at 4.0 GHz, 16 phases then fallback

.param t_end=11n

* corner and cells
.include corner.sp
.include cells.sp

* supply, one 0 V source into each branch
vsupply supply 0 pwl(0 0 100p {vdd})
vring supply ring_supply 0
vsub_line supply sub_line_supply 0
vcomparators supply comparators_supply 0
vphase_paths supply phase_paths_supply 0
vdivider supply divider_supply 0
vtdc supply tdc_supply 0

* reference, held codes with the switch to fallback, core, samplers and ring start
.include core.sp

.save i(vring) i(vsub_line) i(vcomparators) i(vphase_paths) i(vdivider) i(vtdc)
.save v(xcore.xclocking.ph0) v(xcore.xclocking.ph8)
.tran 1p {t_end} 0 5p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata power.txt i(vring) i(vsub_line) i(vcomparators) i(vphase_paths) i(vdivider) i(vtdc) v(xcore.xclocking.ph0)-v(xcore.xclocking.ph8)
.endc
.end
