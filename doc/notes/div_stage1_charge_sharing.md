# Last divider cell toggled without a clock edge

In the first stage of each TSPC flop the clock PMOS sat at the supply, above the logic PMOS. When the flop output fell during the clock-high phase, a logic PMOS turned on and shared the charge of the precharged node above it with the floating first-stage node, which rose to about 0.24 V. That partly opened the evaluate device, and over the 1 ns clock-high phase of cell 3 at ratio 16 the second-stage node drooped from 0.70 V to 0.37 V until the output rose.

The clock PMOS is now placed next to the first-stage output, with the logic PMOS towards the supply. The floating node is isolated from the logic stack for the whole clock-high phase.
