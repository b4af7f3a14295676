# Band hop landed 1.4 LSB off

With the band and code moving together, the same case still lost lock after the hop. The code landed at 21.5 against 20.0 for the frequency before the hop, a 0.3% step that saturated the TDC within six cycles. The proportional path at saturation moves the code by about 1.2 LSB, short of the error, so the phase ran on until loss of lock.

## Cause

The band step was stored in whole LSB and counted over one window of 1,024 cycles, where one count is about 0.64 LSB, and it was measured toward the slower neighbour at mid code, while the fine gain scales with the band.

## Fix

The fine and neighbour counts take four windows, the band step is stored in 1/16 LSB, and band_hop bends the landing code by g x S (g the relative fine gain per LSB, S the band step). The case then held lock through the hop. The longer counts make a cold start about 84,000 reference cycles (five ratios).
