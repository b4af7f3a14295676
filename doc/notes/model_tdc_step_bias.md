# TDC step measurement biased at tt and ss

The model bench measured a closed-loop bandwidth of 8.88 MHz at tt and 14.68 MHz at ss (limit 7 to 13 MHz), with the same logic and loop gain design.

## Cause

The loop gains are divided by tdc_scale, the code step of 64 retimer steps of T/8 as measured by tdc_gain. With the corner's models the TDC step of one main phase is 5.03 LSB at tt (31.25 ps over 6.21 ps) and 3.93 LSB at ss. In probe runs of the model bench, tdc_scale read 12160 at tt against 10306 for the true step (18% high) and 7392 at ss against 8040 (8% low). The proportional gain came out at 26 and 53 (Q8) against 33.5 and 50.5 for the design's 41 at unit edge gain. The error depends on where the step falls within one LSB, so it changes with the corner. A linear fit of the tt and ss step responses gives a proportional loop gain of 0.145 and 0.19 against 0.16 designed.

## Fix

Not made here, because rtl/ is shared with the transistor loop. The measurement should be taken before the loop acts on the stepped phase, or over steps that land at spread positions within one LSB (for example alternating up and down steps around a dithered lock point).
