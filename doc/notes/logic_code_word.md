# Fine code split across two clock domains

The model bench showed a four-cycle TDC limit cycle at tt, which set the tt relock (doc/notes/model_relock_limit_cycle.md) and gave 7.65 dB of peaking with the vdd-independent fine DAC.

## Cause

The loop filter drove the fine pins with code[9:4] from the reference edge, while code[3:0] reached the sigma-delta through the toggle synchroniser three sd_clk edges later, and only on a change of the fraction. At every integer carry (x.15 to x+1.0) the DCO saw the new integer with the old fraction's dither for about 3.5 ns, one fine LSB too many, and at a borrow one too few. That is about 6.5 ps at the divider edge, one TDC LSB.

## Fix

Band and the whole 10-bit code now cross to sd_clk as one word behind one toggle, flipped on any change of either. The sigma-delta loads the word on the third sd_clk edge, and the dither of that edge already adds the new fraction, so band, fine and dither move on the same edge. The added delay (three sd_clk cycles, 0.75 of a reference cycle at ratio 16) is part of the open loop in model/loop_gains.py, and the unit gains were redesigned from it (KP_UNIT_Q8 37 and KI_UNIT_Q12 9, from 41 and 13).

The logic bench case integer_carry sums fine and dither over the four sd_clk edges after each carry or borrow of the code. With the word it printed 13 carries up, 13 down and none off. The same bench on a copy of the tree with the former timing flagged all 74 carries (37 up, 37 down), with sums 2 to 3 LSB outside the allowed band.

Because the band reaches the pins only with a toggle, a band moved one cycle before its fine offset now shows only when the code also moved in that cycle. The logic fault tests/faults/hop_band_early.patch left the logic bench without a failure on a patched copy.
