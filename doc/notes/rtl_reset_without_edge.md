# Fine code at zero before the first reference edge

In the behavioural loop the fine code read 0 instead of its preset from time zero until the first ref_clk edge, and the first divider period depended on the reference phase (3.904 ns against 3.998 ns at 4 GHz).

## Cause

The input vector starts at zero, so reset_n is low from the first evaluation and no falling edge reaches the asynchronous resets. Verilator starts every flop at zero, and the presets are loaded only by the first clock edge seen while reset is asserted.

## Fix

The fine pins take the FINE parameter while the synchronised ref_clk reset is asserted (a 6-bit multiplexer after the code register). The code register itself is preset by the first two ref_clk edges, which always fall inside the synchroniser's release. The dither and the odd gates reset to zero, which is also the simulator's starting value. The other codes are constants of the parameters.
