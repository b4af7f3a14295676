# Preset taken before the oscillator settles

The loop bench at ss had its preset from the fine-code search, whose windows close 6 to 7.5 ns after power-up. A clocking-block run at ss (schematic, band 2, fine code 23 held from power-up, outside sign-off) shows how far the ring still had to go. It ran at 4.0257 GHz at 6 ns, 4.0424 GHz at 10 ns and 4.0436 GHz from 13 ns on, where the search had predicted 4.000 GHz for that code. Over the same time vbn rose from 0.358 to 0.364 V while the band-bank inner nodes stayed within 0.1 V of ground, so the replica bias sets the settling and not the 200 kohm inner nodes. The oscillator was therefore 1.1% fast at the preset, and the TDC saturated within a few cycles.

A second effect showed in a loop bench run at ss (signoff sim, schematic, band 2). After fine steps of 16 codes the ring had not settled within the 1.5 ns windows: code 32 read 4.0747 GHz at 7 ns and 4.1107 GHz at 11.5 ns after a window at code 48. Each fine step reaches the ring through the replica amplifier's pole, so a gain read from short windows after a step is a dynamic gain.

## Fix

The loop bench fits its behavioural settling run to a run that holds fine code 32 from power-up to the end of the hold and then reads codes 16 and 48 for the gain. The hold is 11.5 ns at ss, where the ring still moves some tens of ppm a nanosecond at its end, and 7 ns at tt and ff, where the ring is within 30 ppm of its end value from 5 ns (doc/notes/loop_hold_and_timing.md). The transistor cycles that follow are held in reset on the settled codes for the same time before the reference starts, so they begin in the state in which the fit was made. The full transistor settle at tt (`make lock`) tracks the drift in the loop.

## Phase of the transistor cycles

The first loop bench run of the transistor cycles at ss (signoff sim , band 2, fine code 15.0, TDC LSB 8.25 ps, schematic) aimed its first stop edge three LSBs after the middle of the TDC line and read count 15 at once, then 16 from the third cycle. The counts against the measured edge times put the flops' sampling instant 20 to 27 ps after the stop edge, so the loop settles that much earlier than the middle of the line and the step had been about seven LSBs. The cycles now aim two LSBs after tap 7 less 20 ps. The same run showed the oscillator 0.12% slow at the fitted code (4.7 ps of drift a cycle), and the code rose from 15.0 to 17.25 within two cycles of the loop acting, which is the right sign.

With that aim, the next loop bench run at ss (signoff sim, schematic, same codes) started 24.5 ps from the decision point and kept every count between 11 and 15 and every divider count at 16. The loop moved the code from 15.0 to between 16.0 and 16.7, but the error still grew to 58.5 ps over the ten cycles, because the oscillator was again 0.12% slow at the fitted code, so the bench fails. The fitted code is 17 codes below the settled code 32, and a gain read 3 ns after a step of 16 codes falls short of the static gain, and a 5% shortfall would account for the offset. Still open: a longer step window or a hold near the expected lock code.
