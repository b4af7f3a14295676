# Ring mode without a fixed load

The band bank first held only its switched capacitors, which sit across the output pair and load the differential signal alone. With no capacitance to vss the ring did not settle into its four-stage mode at tt: band 0 ran at about 27 GHz with a phase step near 135 degrees a stage, and band 3 drifted slowly with a period of several nanoseconds.

Each band bank now carries 30 fF from each output to vss. With it every band from 0 to 15 starts in the intended mode from the bench initial condition, and band 0 at fine code 32 runs near 4.9 GHz at tt.
