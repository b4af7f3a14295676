# Model frequency referred to the preset instead of the held code

freq_step_agreement stayed at 27.85% at ss after the model of the transistor cycles started once its sigma-delta ran (whole run of commit 7683227, cycles bench, schematic). From edge 3 the model rose 2.1 to 2.3 ps a reference cycle where the transistors rose 1.7 to 1.8 ps, although both held their codes until edge 8.

## Cause

The model takes its oscillator from the transistors' held cycles: the stop edges of reference cycles 0 to 2 give the frequency, and f_base is that frequency less the fine gain times the code. The code taken was the preset, 18.9375 at ss. The transistors do not run on the preset in those two cycles but on its dither: the cycle means of the fine code were 19.0 and 18.75 (the sigma-delta puts one low code in every sixteen sd_clk cycles, four a reference cycle), so the held frequency belongs to a mean code of 18.875. Referred to the preset, f_base came out 0.0625 LSB, 0.42 MHz, too low, which moves the model's stop edge about 0.42 ps a reference cycle later than the transistors' for the same code. Over the eight cycles of the frequency step that adds up to the gap between the two. A preset on a whole code has no dither, and at tt (43.0) the two codes agree, which is why tt was met.

## Fix

loop.cycles refers the held frequency to the mean of the cycle codes of the two held cycles (cycles 1 and 2, which span the stop edges that give the drift), and prints it as held_code beside preset_drift_ps. It serves the two-run form of the loop bench and the cycles bench alike.

## Result

Model runs alone on the transistor cycles of the whole run of commit 7683227 (the same logic library and deck parameters, only f_base changed; the replica with the old f_base gave 27.81% at ss against the bench's 27.85%):

| Row and corner | Preset | Held code | Before | With the fix |
|---|---|---|---|---|
| freq_step_agreement, tt | 43.0 | 43.0 | 4.67% | 4.67% |
| freq_step_agreement, ss | 18.9375 | 18.875 | 27.81% | 16.63% |
| phase_step_agreement, ss | 18.9375 | 18.875 | 14.01% | 16.52% |
| phase_step_agreement, ff | 27.8125 | 27.777 | 43.92% | 31.42% |

So freq_step_agreement is met at ss on those cycles, phase_step_agreement stays met at ss with less margin, and ff stays missed. The benches with the fix gave the same picture (schematic): phase_step_agreement 16.713% at ss in the whole run of commit 335e29c (loop bench), and freq_step_agreement 17.099% at ss in an own run of the cycles bench on commit 247759d, on transistor cycles identical to those of the run of commit 7683227.
