# TDC step measurement spreads with the moment of the first lock

tdc_gain measures the TDC step of one main phase at the first lock (doc/logic.md, TDC step). The model bench compares it with the step of the model's own TDC, and tdc_step_agreement holds that to 3%. With the band search of commit 67ec540, which takes about 20,700 reference cycles a ratio in place of 16,500, the first lock comes later, and the tt model bench gave 4.50% where the logic of commit 0fd10b9 gave 0.93% on the same models (ss 0.13% and ff 0.22%, against 0.73 and 0.09%).

The model's tt package of that run was kept and only the Verilator part of the bench was run again, with the bench's reset released 1 to 3 reference cycles later. The measured step moved by several percent:

| Reset released after | Logic of commit 0fd10b9 | Logic of commit 67ec540 |
|---|---|---|
| 8 reference cycles (the bench) | +0.93% | +4.50% |
| 9 | -0.47% | +2.80% |
| 10 | +3.73% | -2.17% |
| 11 | +3.42% | |

A version with 128 frames in place of 64 gave +4.03%, +0.26% and -0.04% at tt, ss and ff. So the measurement carries a spread of about -2 to +4.5% that depends on where the sigma-delta and the loop's limit cycle stand when it starts, and the row was met before by where the first lock happened to fall.

## Cause

The sweep moves the lock point in half-LSB steps, so within one LSB it visits only two places, and the loop holds the stop edge close to a level boundary with a limit cycle of about one LSB. The stepped reading then samples the LSB grid unevenly, and its bias of up to half an LSB (about 10% of a 5 LSB step) does not average out over 64 frames.

## Fix

Not fixed. The lock point needs a sweep finer than half an LSB, for example in quarter-LSB steps of the error offset, which the TDC decoder would have to carry, or a dither of the reference phase that spreads the lock point evenly over one LSB. The row stays listed in signoff/pending until then.
