# Supply pushing of the reference loop

With the output cascode in place the ring still moved 0.43% of f for 1% of vdd. The DC operating point of the DAC and replica bias at tt showed vref moving 0.27 mV for 2% of vdd, enough for 0.3%/% in the sources near threshold. Two paths carried the supply into the loop. The wide device's drain sits on the mirror diode, which follows vdd, so its threshold moved with the supply. The mirror device of the vref branch sees the whole supply step across its drain.

The wide device now has a 64-fin slvt cascode with its gate on vref, and the mirror devices are stacks of 8-fin devices, three on the diode side and five on the vref side. The unit device was cut from 15 to 7 fins to bring the DAC current back to about 150 uA at fine 0 at tt. The DAC current then moves 0.15 to 0.22% for 1% of vdd over the corners, and the ring 0.17%/% (benches/blocks/ring.sp at tt, band 3, fine 32, schematic).
