# MOS couplers between the two TDC lines

The two lines were first loaded by one NMOS capacitor per tap pair, gate on the falling tap and drain and source on the complementary tap. Its plates swing in opposite directions, so it counts twice, and it pulled the two lines into step. It saved 16 devices against one load per tap.

At ff the simulator could not find the operating point in some decks (singular matrix at internal nodes of the couplers, then "Timestep too small"), and 13 or 14 fins or lvt against rvt made the difference between passing and failing. With a shunt of 1 Tohm on every node the operating point converged, but the transient of the block testbench still stopped at 6 ns with "Timestep too small". The couplers were replaced by one MOS load per tap tied to a rail, the arrangement the single-line TDC used, which runs at every corner.
