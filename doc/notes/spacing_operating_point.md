# No operating point for the spacing decks

The spacing bench was first built to start both of its decks from the operating point with a small kick into the ring, as comparator_sense does, so that the band and trim caps and the clock converter biases would begin at their mean and no power-up would be simulated.

## Cause

The measurement deck holds the whole clocking block. Its divider, prescaler and retimer are dynamic logic, and at tt with the draws of seed 1 ngspice failed dynamic gmin stepping, true gmin stepping and source stepping, and then stopped with "Transient op failed, timestep too small". A shunt of 1 Gohm or 100 Mohm on every node (rshunt) did not help. The search deck (ring, sub line, converters and the four comparators) found its operating point with seed 1 but not with seed 2, where the same three methods failed on the flops inside the comparators.

## Fix

Both decks power up from zero with uic under a 100 ps supply ramp, with the ring nodes set apart and the charge kick of deck.start_conditions at 3 ns, as the other transistor benches do. The logic leaves reset at 3.5 ns at tt and ff and at 4.5 ns at ss, after the replica bias and the converter biases have come up, and the 16 phases are read from 4.0 ns at tt and ff and 5.0 ns at ss. In a 9.5 ns run at tt with the seed 1 codes, the worst spacing error of successive 0.8 ns windows changed by no more than 0.5 ps from 3.5 ns on. It alternated between about 4.7 and 5.1 ps from one window to the next, which follows the divider's 16-cycle load pattern and not a settling drift. The power-up adds about 3.5 ns to each deck.
