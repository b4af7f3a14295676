# Loop gain of the ring at ss

With a 28-fin input pair and equal 30-fin loads, the small-signal gain of a delay cell at its balance point was 2.7 at tt but only 1.5 at ss, measured by a DC sweep of one cell under the replica bias. A four-stage ring needs at least 1.41, and at ss the amplitude decayed to a few millivolts within 6 ns on every band.

The input pair was widened to 40 fins, which keeps it in moderate inversion, and the loads were split into a 24-fin diode and a 36-fin control device. The control device then carries most of the current at balance and the diode conductance falls. The gain became 2.0 at ss and 3.6 at tt, and the ring oscillates at ss on band 0 and band 15.
