# Unloaded end stage of the TDC line

In the closed-loop deck the transient stopped with "timestep too small" about 100 ps after every reference edge, the time the edge takes to reach the end of the TDC line. The block bench of the TDC alone ran through.

## Cause

Each line ends in a dummy inverter that loads the last tap like the others. Its own output carried only 0.15 fF of wire, so its edge was far below a picosecond, and with the closed loop's other activity the solver failed on it. The same class of node stopped the phase paths before they had a route load.

## Fix

Both end-stage outputs carry 1 fF. The last taps see the same load as before, and the closed-loop timing run completes.
