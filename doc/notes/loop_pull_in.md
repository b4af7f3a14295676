# Loop saturated at ss

In the loop bench at ss (schematic, sign-off run: band 2, fine code 23.125, TDC LSB 8.25 ps, KP_Q8 65, KI_Q12 21) the loop never locked. The first stop edge came 102 ps after the reference, and every later one came 28 to 44 ps earlier than the one before, down to -600 ps at 96 ns. The oscillator ran about 0.7 to 1.1% fast, and the TDC was saturated from the fourth cycle on.

## Cause

Saturated at -7.5 LSB, the proportional path moves the fine code by only 1.9 LSB (about 0.25% at 5.2 MHz per LSB), and the integral path adds 0.04 LSB a cycle, so a 1% frequency error takes well over a hundred reference cycles to pull in. The preset is taken from a code search that measures the frequency early in a power-up from zero. The band and trim inner nodes settle through 200 kohm with a time constant of about 5 ns, and at ss the replica bias comes up about 2 ns later than at tt, so the oscillator is still drifting when the search windows close. At tt the same search gave a preset close enough, and the loop locked with a 6.0 ps spread.

## Fix under way

Two changes were run outside sign-off on a copy of the tree: the inner-node resistors cut to 40 kohm (a time constant near 1 ns, still far above the 1.5 kohm reactance of the largest band capacitor at 4 GHz), and a first timing run that measures the ring frequency late in the run and corrects the preset before a second timing run and the main run. At ss the first timing run read 4.0148 GHz and the corrected preset 3.9951 GHz. At tt they read 3.9985 and 4.0061 GHz, so the correction is good to about 0.2% and needs the loop to finish the job. With both changes the loop at ss locked with a 7.97 ps spread over the last 10 cycles and a 65.4 ps start error (band 2, fine code 6.0625, TDC LSB 8.25 ps), in that copy of the tree and outside sign-off. At tt the same copy locked with a 5.95 ps spread and a 77.8 ps start error. These changes are not in the sign-off benches yet. Band search and gain calibration in the logic, with a frequency-locked pull-in before the phase loop closes, are the lasting fix.
