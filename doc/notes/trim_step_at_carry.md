# Trim step at the carry into bit 5

Before commit 3b64a95 the trim bank (analog/trim_bank.sp) was a binary bank of six series-switched capacitor pairs across each sub-cell stage output. A set bit closes the switch between the two inner nodes of its pair, so the inner nodes become a virtual ground for the differential swing and each side sees the full capacitor. With the switch open, each side sees the capacitor in series with its inner node's own capacitance to vss, which is 0.15 fF of wire plus the switch junction. A bit therefore weighs less than its capacitor by a fixed share of the inner node, and that share is largest for the small bits (bit 0 was 0.21 fF). The binary weights no longer added up at a carry, and the step from code 31 to 32 (bits 0 to 4 off, bit 5 on) was close to three times the mean step.

The balance of the sub-line pairs sat at codes 26 to 32 over the bands and corners, so the largest step lay where the trim is used. In tracking, a code that toggles between 31 and 32 moves both odd phases of the pair by that step.

## Figures

The sub_line bench sweeps codes 24 to 40 on the 4.0 GHz band in one stepped deck and prints the largest step of the pair error between adjacent codes, the code that step goes into, the mean step and their ratio (trim_step_ratio). Steps are taken by magnitude. All figures below are from the schematic, from `signoff sim signoff/hanvern.toml sub_line` at each corner on commit 4a0322a. A second set of runs on commit 44ef472 gave the same figures with 155.5, 146.9 and 167.0 s of bench CPU at tt, ss and ff.

| Corner | Band | Largest step (ps) | Into code | Mean step (ps) | trim_step_ratio | Bench CPU (s) |
|---|---|---|---|---|---|---|
| tt | 3 | 2.402 | 32 | 0.873 | 2.751 | 153.7 |
| ss | 2 | 2.533 | 32 | 0.909 | 2.785 | 150.6 |
| ff | 6 | 2.206 | 32 | 0.752 | 2.932 | 176.2 |

The row holds the ratio to at most 2, so it failed at every corner with that bank. The steps at tt follow the bits. Every step that sets bit 0 alone is 0.49 to 0.51 ps, the carries into bit 1 are 0.85 to 0.86 ps, those into bit 2 are 1.22 and 1.24 ps, the carry into bit 3 at 40 is 1.66 ps, and the carry into bit 5 is 2.40 ps. Held runs of the sub_line deck at tt on band 3 (2.5 ns each, read from 1.0 to 2.5 ns as in the balance runs, same cells as commit 4a0322a), with all four pairs on the same code and one run for each code from 24 to 40, give a ratio of 2.766 and, from the steps into 25, 26, 28 and 40, bit weights of 0.513, 1.378, 3.125 and 6.675 ps for bits 0 to 3. The ratios of these weights are 2.69, 2.27 and 2.14, against 2.00, 1.98 and 2.01 for the capacitors.

## Bench

Each pair walks four codes upward from its own start (24, 28, 32 and 36), one code a window, so the deck needs five windows for all 16 steps. Each pair's sweep is shifted to meet the one before at the code that they share (28, 32 and 36), which removes the pair-to-pair offsets of a few hundredths of a picosecond, so every step is read on one pair. The step from 31 to 32 is read on the second pair.

A capacitor that is switched off keeps the charge of that moment, and its inner nodes then recover through the 200 kOhm bias resistors. After bits 3 and 4 turn off at code 32, the pair error takes about 2 ns to come within 0.03 ps of its final value at tt, with a time constant of about 0.55 ns. It approaches from below at tt and from above at ss and ff. The window that turns off bit 3 or higher therefore settles for 3.0 ns and the other windows settle for 0.6 ns. The first window holds the power-up for 1.5 ns. Each read lasts 0.9 ns. The deck simulates 10.8 ns, and ngspice reported 58 to 68 s of analysis time for it at each corner over both sets of runs.

The windows were checked against held runs of the same four codes (6 ns, read from 4.5 to 6.0 ns) at each corner. The pair errors of the last two windows agree within 0.007 ps, and the step from 31 to 32 agrees within 0.007 ps (2.402 against 2.409 ps at tt, 2.533 against 2.529 at ss, 2.206 against 2.205 at ff). The first window reads up to 0.030 ps high, because the pairs are still creeping after the power-up, and this moves the steps into 25, 29, 33 and 37 by as much. It does not move the largest step, and it changes the mean by less than 0.5%.

## Fix

The bank keeps the 6-bit binary code at its ports. Inside it, bits 4 and 5 are decoded into three equal segments of 16 LSB on the lines t4|t5, t5 and t4&t5, each segment one capacitor pair of 3.33 fF with one switch of 4 fins. An inverter gives the complement of t5, and two transmission gates pass t4 to the lines, one with a pull-up to vdd while t5 is high (t4|t5) and one with a pull-down to vss while t5 is low (t4&t5). These eight transistors are of one fin, and a bank holds 15 transistors against 6 before. The carries into codes 16, 32 and 48 then switch the same segment weight against the same four low bits.

An open bit weighs about C*C/S, where S is its capacitor plus all else on its inner node. Bits 0 to 3 (0.61, 0.86, 1.22 and 1.74 fF, each switch of 2 fins) share one S of about 2 fF, through added inner-node capacitors of 1.10, 0.85 and 0.50 fF on bits 0 to 2. A change of the wire or of the junction moves the four low weights by the same share, so the carries among them stay even at every corner. The low bits still lose a larger share to extra wire than a segment does (S of about 3.8 fF), so the segments are sized a little under 16 LSB and the carry into 32 is about three quarters of the mean step at nominal wire.

| Corner | Largest step (ps) | Into code | Mean step (ps) | trim_step_ratio | Step into 32 (ps) | trim_span (%) | sub_delay_balanced (ps) | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.873 | 40 | 0.840 | 1.039 | 0.643 | 15.275 | 0.213 | 213.0 |
| ss | 0.898 | 25 | 0.859 | 1.045 | 0.729 | 13.957 | 0.673 | 208.0 |
| ff | 0.776 | 40 | 0.733 | 1.059 | 0.541 | 15.352 | 0.698 | 232.3 |

These figures are from the schematic, from `signoff sim signoff/hanvern.toml sub_line` at each corner on commit 3197560. Every step from 24 to 40 is positive. The runs took the same time points as the binary bank of commit 3b64a95 (13022 to 13025) and 19 to 38% more CPU time on a shared machine (178.3, 157.3 and 168.2 s there). The low inner nodes now recover through their 200 kOhm bias resistors with about 0.4 ns, and the windows that turn off only bits 0 to 2 still settle for 0.6 ns. The windows were not checked again against held runs.

The first build of the segment lines used a NOR2 and a NAND2, each with an inverter. At codes 0 and 63 one of them has both devices of its series stack off, so the node between them floats. The sub_line bench ran at tt, ss and ff with them (commit dda842b, the same figures as above with 260.1, 246.5 and 256.5 s of CPU time), but at ss_cold the deck found no operating point on band 0, with the same trouble at node b0 as in doc/notes/crossing_band15_operating_point.md. The span deck of band 0 at ss_cold, run alone, found its operating point with the bank of commit 4a0322a, with that of commit 3b64a95 and with the transmission gates, and failed with the NOR2 and NAND2. The transmission gates drive every node at every code.

## Attempts

Each row below is one bank. The sub_line runs are the whole bench. The step-deck runs are the bench's stepped deck of codes 24 to 40 alone, built and read through the bench's own step_schedule, fill_steps and read_steps on the 4.0 GHz band, which gave the same ratio as the whole bench for the bank before commit 3b64a95 (2.751 at tt). The last column is the step deck at tt with the 0.15 fF wire capacitors inside trim_bank.sp set to 0.30 fF and everything else unchanged. It shows how far the bank depends on its own wire, and it is not the doubled-wire rerun of the row.

| Bank | Run | tt | ss | ff | Bank wire doubled, tt |
|---|---|---|---|---|---|
| Binary, bits 0 to 3 sized up to 0.30, 0.51, 0.91 and 1.74 fF against an inner node of about 0.19 fF | sub_line, commit 3b64a95 | 1.195 | 1.276 | 1.357 | 2.899 |
| Segments of 3.40 fF, low bits as in the row above | sub_line at tt, uncommitted | 1.111 | | | 2.266 |
| Segments of 3.40 fF, low bits on one S | step deck, uncommitted | 1.074 | | | 1.634 |
| Segments of 3.33 fF, low bits on one S, NOR2 and NAND2 lines | sub_line, commit dda842b | 1.039 | 1.045 | 1.059 | 1.324 |
| The same with transmission-gate lines (the bank now) | sub_line, commit 3197560 | 1.039 | 1.045 | 1.059 | not run |
| Binary with the low bits on one S, bit 4 at 3.33 fF, bit 5 at 6.50 fF | step deck, uncommitted | 1.065 | 1.066 | 1.093 | 1.570 |

The resized binary bank met the row at the three corners, with trim_span 15.521, 14.358 and 15.769% and sub_delay_balanced 0.384, 0.647 and 0.776 ps, but the S of its low bits runs from 0.49 to 2.0 fF. Doubling the bank's wire took 23% off bit 0 and 8% off bit 3, and the step into 32 went from 1.04 to 2.52 ps. The binary bank with the low bits on one S has no decoder and holds the ratio at every corner, but the carry of bits 4 and 5 has no wire to balance the low bits against, so its step into 32 must be set short. It was 0.307, 0.502 and 0.163 ps at tt, ss and ff against mean steps of 0.821, 0.849 and 0.711 ps, close to a missing code at ff.

## Balance codes

The added inner-node capacitors put about 1.0 fF more off-state load on each stage output, so the balance moved about five codes down, to 22, 23 and 27 on bands 0, 3 and 15 at tt, 23, 23 and 26 at ss, and 20, 23 and 26 at ff (the 4.0 GHz band second in each list, sub_line runs of commit 3197560). All carries of the segmented bank step alike, so the balance need not move back. With the sub cell's fixed capacitors 1.0 fF lower (6.7 fF on the first stage and 3.7 fF on the second), the step deck at tt with the capacitors and switches of the bank now put the zero of the pair error back at code 28 on band 3, with trim_step_ratio 1.042.

## Other rows with the bank now

The bank loads every sub and replica cell, so the oscillator and power benches were run again at tt, and the sub_line bench at the four crossings with benches/at_crossing.sh (schematic, commit 3197560). The crossing runs read the trim steps on band 3, which runs at 6.3 to 7.5 GHz there.

| Run | Figures | CPU (s) |
|---|---|---|
| oscillator at tt | range 2.0356 to 5.0958 GHz, band overlap 45.077%, band 3 holds 4.0 GHz, fine LSB 7.99 MHz | 595.9 |
| power at tt | 5.2087 mW, 5.1191 mW in fallback, sub line 2.5218 mW | 198.8 |
| sub_line at ss_cold | failed at the operating point of band 15 after bands 0 and 3 had run, as recorded in doc/crossings.md | 174.2 |
| sub_line at ff_hot | trim_span 12.934% (band 15), sub_delay_balanced 0.362 ps, trim_step_ratio 1.039 | 215.6 |
| sub_line at ss_rc_low | trim_span 12.857% (band 15), sub_delay_balanced 1.224 ps, trim_step_ratio 1.040 | 221.6 |
| sub_line at ff_rc_high | failed on band 15 with "2 source edges between 1e-09 and 2.5e-09 s", a ring too slow for the window, as recorded in doc/crossings.md | 107.8 |

The oscillator and power figures lie within 0.003 GHz, 0.03% and 0.01 mW of those in README.md. At ff_hot and ss_rc_low the spans rose from 12.61 and 12.48% and the balanced sub delay moved from 0.231 and 1.167 ps (doc/crossings.md).

The spacing bench at tt with draws on the sub group alone, seeds 1 and 2 (`benches/spacing.py --groups sub --seeds 1 2`, cells prepared as benches/spacing_sources.py does, schematic), gave a worst trimmed spacing error of 3.930 ps and an RMS of 2.31 ps over the 32 spacings with the bank of commit 3197560 (trim codes 20 to 26, 423.2 s), against 3.629 and 2.42 ps with the bank before commit 3b64a95 (codes 26 to 32, 343.1 s). Two seeds show no change either way, and the eight-seed run was not made.

## What the bank moved in the sign-off run

The sign-off run of commit 036e11e (one whole `bash .ci/run` on a clean clone, schematic) gave these moves against the run of commit e4c8af3 with the binary bank.

| Row or figure | Binary bank | Segmented bank | Met |
|---|---|---|---|
| trim_step_ratio at tt, ss, ff | 2.751, 2.785, 2.932 | 1.039, 1.045, 1.059 | now met |
| balance codes at tt on bands 0, 3, 15 | about 5 higher | 22, 23, 27 | (no row) |
| trim codes within 2 of a rail in the ff spacing run | 1 | 4 (seed 1: 0, 1, 2; seed 6: 0) | (no row) |
| spacing_trimmed at tt, ss, ff (ps) | 12.32, 13.07, 25.63 | 13.41, 13.21, 26.77 | missed before and after |
| phase_step_agreement at ff (%) | 6.99 | 56.99 | lost at ff; the row was already open at ss |
| bandwidth at tt, ss, ff (MHz) | 10.03, 10.60, 10.12 | 9.217, 10.677, 7.664 | met, ff near its floor of 7 |
| lock_typical at tt (ps) | 2.24 | 2.341 | met |

Cause, as far as read: the bank balances lower because its segment lines, transmission gates and inner-node caps add fixed load that the sub cell's fixed caps were not reduced for, so the ff seeds, whose measurement already lands 2.8 to 5.0% above 4.0 GHz and needs less sub delay, reach code 0. The phase-step figure at ff comes from ten transistor cycles whose start moved 3.8 ps from the model's (preset drift -1.27 ps a reference cycle); it was 34.1% at a 2 ps step with the binary bank, so it follows small changes of the ff run, and its cause with the new bank was not isolated.

Fix, not yet built: the sub cell's fixed loads brought down by the bank's added load (about 1 fF less on each stage, estimated from the shift of 5 codes and the trim step at tt), which moves the balance back toward code 30, then the ff loop run again for the phase step. phase_step_agreement is on signoff/pending with both figures, and the spacing rows with theirs.
