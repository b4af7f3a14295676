# Slow relock at tt from the limit cycle

At tt the model bench printed relock_ns = 2406 for the change from 15 to 13. The other changes settled within 450 ns.

## Cause

After that change the stop error stays within plus or minus 8 ps for most of the run, but excursions just over 10 ps recur for about 600 cycles. Over the last 500 cycles of each change the error is 4 ps rms at ratios 12 and 13 at tt, against 1 ps at ratios 14 to 16, so the relock row at 10 ps is set by the quantised loop's limit cycle rather than by the approach to lock. Ratio 13 locks on band 6 near fine code 20, away from the fine DAC's top bit.

## Fix

Not made. The limit cycle depends on the loop gains and on the sigma-delta dither, so the TDC step bias (doc/notes/model_tdc_step_bias.md) should be mended first and the relock measured again.

The carry of the fine code was the cause. The DCO saw one fine LSB too many or too few for about 3.5 ns at every integer carry, because the integer and the fraction reached it through different clock domains (doc/notes/logic_code_word.md). With band and code crossing as one word, the gains redesigned for its delay and the TDC step measured without bias, the model bench gave relock_ns 654, 558 and 538 at tt, ss and ff (schematic).
