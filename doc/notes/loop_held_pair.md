# Preset from two held runs at tt

The tt loop bench sets its preset from two short runs of the loop deck itself, held on the whole fine codes either side of the target with the loop gains at zero. The code is interpolated between the two ring frequencies, and the same runs give the TDC tap times after a reference edge at 1.5 ns and the phase of the stop edges, so no separate timing run is made.

## Search code off by most of a code

The fine-code search on the clocking deck put 4.0 GHz at code 43.81 (band 3, gain 7.95 MHz a code) in the loop bench run at tt (`signoff sim signoff/hanvern.toml loop --corner tt`, schematic). The held runs of the loop deck in the same run read 3.99923 GHz at code 43 and 4.00703 GHz at code 44, so the target lies at 43.10, and the search code was 0.71 LSB (0.14%) high. That offset is about 5.6 ps of drift a reference cycle, which the integral path takes up only over tens of cycles, as in the tail of review finding R13. The gain between the two held codes, 7.81 MHz, is within 2% of the search gain, so most of the error comes from the search's frequency at its own codes and not from its gain.

With the fine DAC and replica bias now in the tree, the ring settles at once. A loop deck held at code 43 for 20 ns (own run, schematic, tt, outside sign-off) ran at 3.99915 GHz within 0.003% in every 1 ns window from 3.5 ns on, and vbn did not move. The held runs therefore end at 5.5 ns and read the ring from 4.0 ns.

## Fix

The preset is the interpolated code, rounded to a sixteenth. The first stop edge of the loop run is taken from the last stop edge of the held runs, interpolated in the same way and carried on by whole reference periods, since the preset meets the target. The first reference edge comes 12 ps after the TDC midpoint less that stop edge, which puts the start about 40 ps from lock because the flops decide some 25 ps after the stop edge (37.5 ps in the run above).

## Behavioural model started too early

The sigma-delta leaves reset some three sd_clk cycles after the logic's reset is released, and until then the DCO sees the whole code without the fraction. The behavioural runs of the two-run form start the reference right after release, so their first cycle runs at the whole code. With the gains at zero and a fraction of 13/16, the model's stop edge moved 5.7 ps in its first cycle and then stayed within the 1 ps of the dither ripple (own run of benches/loop_behavioural.sp with the logic at KP_Q8 0, KI_Q12 0). On transistors the ring and sd_clk start at 3 ns and the first reference edge comes after 8 ns, so the dither runs before it. The tt bench therefore starts the model's reference only 5 ns after release, from a short run without reference that finds the stop phase.

## Start error of the comparison

A loop whose oscillator is a fraction of a code off frequency holds its phase some picoseconds from the lock point for tens of cycles, until the integral path has taken up the offset. In a behavioural check with the oscillator 0.03% slow, the mean of the last ten of 24 cycles lay about 9 ps from the lock point of a run on frequency, so a model aimed from that lock point started 9 ps away from the transistors and differed by 32% from an identical model. The comparison run now takes its start error from the mean of its own last ten cycles, as the transistor run does, and is run a second time with the aim corrected; the same check then gave 6%.

## Result and a crash in the print

The run above (code of commit 9eebd7e, schematic, tt) settled on transistors, but the bench stopped with a NameError on its reference_cycles line after the transistor and model runs, so signoff printed no figures. The post-processing of commit 2e6cef9, which repairs that line, was then run on the data of the same run without running ngspice again. It gave a spread of 2.24 ps over the last ten of 24 reference cycles, a start error of 37.5 ps, a drift of -0.21 ps a cycle over the two held cycles, and 5.1% between the transistor settle and the model. The transistor loop took 102.6 ns of simulated time in 34,673 time points and 72 minutes of wall clock, and the whole bench 87 minutes, beside five to seven other runs on the machine. A sign-off figure needs a new run of the bench.
