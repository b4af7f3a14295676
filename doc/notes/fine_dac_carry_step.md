# Short fine step at the carry into bit 4 at ss

At ss the loop's lock code lies next to fine code 16, where the DAC moves from bits 0 to 3 to bit 4 alone. Two runs of the loop deck at ss on the same band (schematic, band 2) put that step well short of one LSB. The held timing run of the fstep bench, holding code 15, ran at 3.9953 GHz between 14.7 and 18.7 ns. The transistor cycles of the same bench, held on code 17.25 (17 with a quarter of dither), ran at 4.0039 to 4.0042 GHz over the same part of the run. That is 8.7 MHz for 2.25 codes, or 3.9 MHz a code, against the 5.68 MHz a code read between codes 32 and 48. If the other steps are near the mean, the step from 15 to 16 is about 0.3 LSB, a differential nonlinearity of about -0.7 LSB.

This accounts for much of the ss runs of the two-run form. The behavioural settling run is linear in the code, so a preset fitted through code 15 lands just below 16 and leaves the transistor oscillator about 0.1% slow, and a 0.2% fine-code offset from there moves the transistors only half as far as the model. The fstep bench at ss missed freq_step_agreement by a small margin (21.5% against 20) with the model started at the transistors' own frequency, because the local gain still differs.

## Cause, confirmed on a block deck

benches/blocks/fine_dnl.py holds the fine DAC and the replica bias it feeds at a DC operating point for each of the 64 codes and prints each step in LSB of the mean step less one (schematic, one run at each corner):

| DAC | Switch fins, bits 0 to 5 | tt 15 to 16 | ss 15 to 16 | ff 15 to 16 | Worst other step |
|---|---|---|---|---|---|
| Divider reference (analog/fine_dac.sp before commit 89ca313) | 1, 1, 1, 1, 1, 2 | -0.639 | -1.050 | -0.602 | the same at 31 to 32 and 47 to 48 |
| the same with scaled switches | 1, 1, 2, 4, 8, 16 | -0.007 | -0.004 | -0.008 | 0.016 |
| vdd-independent reference as first built | 1, 1, 1, 1, 1, 2 | -1.01 | -2.88 | -0.48 | the same at 31 to 32 and 47 to 48 |
| binary units of analog/fine_dac.sp now, run with the vdd-independent reference | 1, 1, 2, 4, 8, 16 | -0.003 | -0.003 | -0.001 | 0.023 |

So every carry into bit 4 (15 to 16, 31 to 32 and 47 to 48) is short, by 0.6 to 1.05 LSB in the tree's DAC and by up to 2.9 LSB at ss in the vdd-independent one, whose sources sit on a stiffer node. The switches up to bit 4 had one fin while the sources grew to 16, so the drop across the switch grew with the bit. With each switch at half its source's fins from bit 1 up, every step is within 0.03 LSB at tt, ss and ff.

## Fix

The scaled switches are in analog/fine_dac.sp since commit 89ca313, which brought in the vdd-independent reference with them. The rest of this section describes the time before, when the divider reference was in the tree. They change the fine gain and its shape, and so every loop, hop and model figure, and they go into the tree with a whole sign-off run; that was not run here. The model bench on a copy of this tree with the scaled switches gave relock 114, 518 and 346 ns, bandwidth 9.92, 11.05 and 11.73 MHz and peaking 0.52, 0.31 and 0.68 dB at tt, ss and ff (own runs, schematic), which would meet relock and bandwidth at every corner, and with tests/faults/fine_dac_msb_half.patch made again against the new lines, bandwidth 21.1, 21.2 and 36.8 MHz, so that fault would be caught. A whole sign-off run of the tree with the scaled switches (branch fine_dac_switches, commit daa722e) gave lock_typical 8.27 ps at tt, and at ff a lock spread of 2.15 ps with phase_step_agreement 33.7%, but at ss the ten transistor cycles, with phase_step_agreement 14.4%, ended at -21.9 ps from a first error of +19.7 ps, so the loop bench's correction check failed and lock_corners had no value there; hop_kick at ff also ran past its 40 minutes, with two of its four stalled attempts repeating the same step. The switches stayed out of the tree then, until the ss cycles passed.
