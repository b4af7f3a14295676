# Bias headroom at ss

The fine DAC sources are rvt devices biased near threshold from a resistor divider on vdd, so their current rises at the hot slow corner and falls at the cold fast corner and offsets most of the capacitor spread. With the divider at 0.40 vdd the DAC current at ss was 1.5 times its tt value. The hot PMOS loads then needed 0.4 V of source-gate voltage, and the replica could not pull its output down to vbp, so the amplifier drove vbn to the rail (0.66 V) and the ring stopped.

The divider was moved to 0.43 vdd, which sets the ss current near 1.2 times tt and the ff current near 1.1 times tt, and the mirror diode was widened so that the tt tail current stays near 370 uA. The tail and the replica input device were also enlarged. At ss the amplifier now holds vbn near 0.35 V with the replica within 10 mV of vbp.
