# Pull-in given up after 4 saturated cycles

In one cold start of the logic bench the first lock attempt after the band search failed. The stored code was 1.4 LSB (0.27%) below the lock code, the phase drifted about 11 ps a cycle, and the TDC saturated within a few cycles. Four saturated cycles counted as a failed pull-in and started a new band search.

## Cause

At saturation the proportional path gives about 1.2 LSB of correction, and the integral path adds about 0.03 LSB a cycle, so a pull-in from a 1.4 LSB error stays saturated for tens of cycles before the phase returns.

## Fix

Loss of lock still follows 4 saturated cycles once locked. Before lock, a pull-in is given up after 128 saturated cycles or 1,023 cycles without lock.
