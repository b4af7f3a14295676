# Bias ripple made the converter delay depend on frequency

With a single 500 kohm feedback resistor the square wave on the inverter output put a ripple of several tens of millivolts on the input node, which shifted the switching point by a few picoseconds. At ff the path delay was 7.4 ps at 2.5 GHz and 12.3 ps at 4.8 GHz, and a 1.5 times slower input edge moved it by -1.1 ps. A larger resistor lowers the ripple but slows the start-up beyond 6 ns at ss.

Each bias now passes a two-pole RC filter (250 kohm, 1 fF, 250 kohm into the coupling node). At ss the bias settles within 1 ps of its final delay in 3.8 ns. From 2.5 to 4.8 GHz the delay now moves by 1.2 ps at ss and 3.6 ps at ff, which shifts all sixteen paths together.
