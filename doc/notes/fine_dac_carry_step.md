# Short fine step at the carry into bit 4 at ss

At ss the loop's lock code lies next to fine code 16, where the DAC moves from bits 0 to 3 to bit 4 alone. Two runs of the loop deck at ss on the same band (schematic, band 2) put that step well short of one LSB. The held timing run of the fstep bench, holding code 15, ran at 3.9953 GHz between 14.7 and 18.7 ns. The transistor cycles of the same bench, held on code 17.25 (17 with a quarter of dither), ran at 4.0039 to 4.0042 GHz over the same part of the run. That is 8.7 MHz for 2.25 codes, or 3.9 MHz a code, against the 5.68 MHz a code read between codes 32 and 48. If the other steps are near the mean, the step from 15 to 16 is about 0.3 LSB, a differential nonlinearity of about -0.7 LSB.

This accounts for much of the ss runs of the two-run form. The behavioural settling run is linear in the code, so a preset fitted through code 15 lands just below 16 and leaves the transistor oscillator about 0.1% slow, and a 0.2% fine-code offset from there moves the transistors only half as far as the model. The fstep bench at ss missed freq_step_agreement by a small margin (21.5% against 20) with the model started at the transistors' own frequency, because the local gain still differs.

## Fix

Not made, and the cause is not yet confirmed on a block deck. The likely cause is in analog/fine_dac.sp: every switch up to bit 4 has one fin (bit 5 has two) while the sources grow from 1 to 16 fins, so the drop across the switch grows with the bit and takes most from bit 4 where the gate drive is least, at ss. The dither unit, with its own 1-fin switch and source, is then worth more than the step into bit 4. The same ss loop run held on code 15.81 ran some 0.1% fast, which fits a dither unit near two mean LSBs. Switches scaled with their sources would confirm it on the DAC block deck and then on the loop. On the bench side, the preset can be fitted between two held runs on the whole codes either side of it, which needs a second loop-deck run at ss and ff.
