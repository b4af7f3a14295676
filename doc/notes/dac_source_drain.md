# Fine DAC sources on the control node

The first vdd-independent reference drove the DAC sources from the unit device of the reference, with their drains on ctl as before. The ring still moved 0.59% of f for 1% of vdd (benches/blocks/ring.sp at tt, band 3, fine 32, with the bench supplies at 0.707 and 0.693 V, schematic). The control node sits one PMOS diode below vdd, so it follows every supply step, and the 20 nm sources change their current with the drain voltage.

A 300-fin slvt cascode with its gate on vref now sits between the sources and ctl. It holds the source drains near 0.13 V at every corner, and the same run gave 0.43%/%. The switches are placed between the cascode and the sources, so the code does not move the cascode node either.
