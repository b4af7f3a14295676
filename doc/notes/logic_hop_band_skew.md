# Band hop lost lock on the band edge

In the logic bench (band_hop case, Verilator with the real-number models) the first hop from band 4 to band 3 dropped lock. The oscillator ran at 4.28 GHz for one reference cycle, 7% fast, and the TDC stayed saturated early until loss of lock was declared.

## Cause

The sequencer moved the band on the edge at which it asked the filter for the new code, and the filter takes a load on the following edge. For one reference cycle the faster band ran with the old fine code, about 280 ps of phase.

## Fix

The sequencer holds the hop for one cycle and moves the band on the edge at which the filter loads the offset code.
