# TDC step measurement biased at tt and ss

The model bench measured a closed-loop bandwidth of 8.88 MHz at tt and 14.68 MHz at ss (limit 7 to 13 MHz), with the same logic and loop gain design.

## Cause

The loop gains are divided by tdc_scale, the code step of 64 retimer steps of T/8 as measured by tdc_gain. With the corner's models the TDC step of one main phase is 5.03 LSB at tt (31.25 ps over 6.21 ps) and 3.93 LSB at ss. In probe runs of the model bench, tdc_scale read 12160 at tt against 10306 for the true step (18% high) and 7392 at ss against 8040 (8% low). The proportional gain came out at 26 and 53 (Q8) against 33.5 and 50.5 for the design's 41 at unit edge gain. The error depends on where the step falls within one LSB, so it changes with the corner. A linear fit of the tt and ss step responses gives a proportional loop gain of 0.145 and 0.19 against 0.16 designed.

## Fix

The former measurement held the retimer on the stepped phase for two cycles but held the filter for only one of the two stepped readings, so the loop kicked the code before the reading that closed each step. It also read the step from a lock point that sat at one place within an LSB, where the quantised step reads the whole LSB below or above the true step.

tdc_gain now moves the retimer for one cycle in each four-cycle frame, holds the filter on the cycle that carries the moved reading, and takes twice the moved reading minus the readings before and after it, so a drift of the lock point across the frame cancels. Meanwhile the lock point sweeps over two LSB in half-LSB moves, one every 11 cycles, so the 64 frames sample the whole LSB. The model bench prints the measured step against its own TDC model's step (tdc_step_error_pct, the magnitude, and tdc_step_bias_pct with its sign), and signoff/hanvern.toml holds it to 3% in the row tdc_step_agreement.

A first version read the moved stop edge one cycle late. The filter then took the moved reading, the loop was kicked at the low lock point, the TDC saturated and the measurement was marked failed, so the gains kept the design value of tdc_scale. A trace of the logic bench showed that the moved stop reaches error2 at the end of the cycle after its phase is selected.
