# Ratio 13 not calibrated

In the cold-start cases ratio 13 was stored as not calibrated, although 3.25 GHz lies between bands 6 and 7 of the model. The search chose band 6 with a code of -0.6, which should have moved to band 7 at code 33.8.

## Cause

The move test compared the signed code with a bound built from the unsigned band step. SystemVerilog then compares unsigned, so a negative code read as a large one and the move was skipped. The same mix made the landing thresholds of band_hop unsigned.

## Fix

The step is cast to signed before each of these comparisons and in the bend product of band_hop.
