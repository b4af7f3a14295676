# Trim step at the carry into bit 5

The trim bank (analog/trim_bank.sp) is a binary bank of six series-switched capacitor pairs across each sub-cell stage output. A set bit closes the switch between the two inner nodes of its pair, so the inner nodes become a virtual ground for the differential swing and each side sees the full capacitor. With the switch open, each side sees the capacitor in series with its inner node's own capacitance to vss, which is 0.15 fF of wire plus the switch junction. A bit therefore weighs less than its capacitor by a fixed share of the inner node, and that share is largest for the small bits (bit 0 is 0.21 fF). The binary weights no longer add up at a carry, and the step from code 31 to 32 (bits 0 to 4 off, bit 5 on) is close to three times the mean step.

The balance of the sub-line pairs sits at codes 26 to 32 over the bands and corners, so the largest step lies where the trim is used. In tracking, a code that toggles between 31 and 32 moves both odd phases of the pair by that step.

## Figures

The sub_line bench sweeps codes 24 to 40 on the 4.0 GHz band in one stepped deck and prints the largest step of the pair error between adjacent codes, the code that step goes into, the mean step and their ratio (trim_step_ratio). Steps are taken by magnitude. All figures below are from the schematic, from `signoff sim signoff/hanvern.toml sub_line` at each corner on commit 4a0322a. A second set of runs on commit 44ef472 gave the same figures with 155.5, 146.9 and 167.0 s of bench CPU at tt, ss and ff.

| Corner | Band | Largest step (ps) | Into code | Mean step (ps) | trim_step_ratio | Bench CPU (s) |
|---|---|---|---|---|---|---|
| tt | 3 | 2.402 | 32 | 0.873 | 2.751 | 153.7 |
| ss | 2 | 2.533 | 32 | 0.909 | 2.785 | 150.6 |
| ff | 6 | 2.206 | 32 | 0.752 | 2.932 | 176.2 |

The row holds the ratio to at most 2, so it fails at every corner with the present bank. The steps at tt follow the bits. Every step that sets bit 0 alone is 0.49 to 0.51 ps, the carries into bit 1 are 0.85 to 0.86 ps, those into bit 2 are 1.22 and 1.24 ps, the carry into bit 3 at 40 is 1.66 ps, and the carry into bit 5 is 2.40 ps. Held runs of the sub_line deck at tt on band 3 (2.5 ns each, read from 1.0 to 2.5 ns as in the balance runs, same cells as commit 4a0322a), with all four pairs on the same code and one run for each code from 24 to 40, give a ratio of 2.766 and, from the steps into 25, 26, 28 and 40, bit weights of 0.513, 1.378, 3.125 and 6.675 ps for bits 0 to 3. The ratios of these weights are 2.69, 2.27 and 2.14, against 2.00, 1.98 and 2.01 for the capacitors.

## Bench

Each pair walks four codes upward from its own start (24, 28, 32 and 36), one code a window, so the deck needs five windows for all 16 steps. Each pair's sweep is shifted to meet the one before at the code that they share (28, 32 and 36), which removes the pair-to-pair offsets of a few hundredths of a picosecond, so every step is read on one pair. The step from 31 to 32 is read on the second pair.

A capacitor that is switched off keeps the charge of that moment, and its inner nodes then recover through the 200 kOhm bias resistors. After bits 3 and 4 turn off at code 32, the pair error takes about 2 ns to come within 0.03 ps of its final value at tt, with a time constant of about 0.55 ns. It approaches from below at tt and from above at ss and ff. The window that turns off bit 3 or higher therefore settles for 3.0 ns and the other windows settle for 0.6 ns. The first window holds the power-up for 1.5 ns. Each read lasts 0.9 ns. The deck simulates 10.8 ns, and ngspice reported 58 to 68 s of analysis time for it at each corner over both sets of runs.

The windows were checked against held runs of the same four codes (6 ns, read from 4.5 to 6.0 ns) at each corner. The pair errors of the last two windows agree within 0.007 ps, and the step from 31 to 32 agrees within 0.007 ps (2.402 against 2.409 ps at tt, 2.533 against 2.529 at ss, 2.206 against 2.205 at ff). The first window reads up to 0.030 ps high, because the pairs are still creeping after the power-up, and this moves the steps into 25, 29, 33 and 37 by as much. It does not move the largest step, and it changes the mean by less than 0.5%.

## Repair candidates

- The upper bits as thermometer or segmented elements, each one cell on its own decoded line with one switch of its full width. The carry then switches only the low binary bits, which must still be sized for their weight with the inner-node capacitance included.
- The nominal balance moved off the major carry, by a change of the fixed load, so that no band or corner balances between 31 and 32. The balance codes span 26 to 32 now, so the shift must clear the whole spread, and the trim span either side of the balance becomes uneven.

The repair is not made here. trim_bank.sp and the cells are unchanged, and the doubled-wire rerun of this row has not been made.
