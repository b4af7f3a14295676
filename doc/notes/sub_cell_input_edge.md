# Sub cell input edge

The cells described here are not in the tree. With this sub cell and the converter with preamplifiers of path_mismatch_ring_edges.md merged together with the segmented trim bank, the loop bench at tt gave a lock spread of 8.73 ps and a start error of 10.5 ps, against 2.24 ps and 37.5 ps before, so lock_typical_margin (at most 7 ps) and lock_start_error (at least 30 ps) were lost (`signoff sim signoff/hanvern.toml loop --corner tt`, schematic, 3224 CPU s, preset drift 5.3 ps a reference cycle). Run apart on commit 4b30f47 (the segmented trim bank in the tree), the loop at tt gave with this sub cell alone a lock spread of 7.269 ps, a start error of 5.733 ps, phase_step_agreement 24.4% and a preset drift of 5.13 ps a reference cycle (2510 CPU s), which misses lock_start_error, lock_typical_margin and phase_step_agreement; with the converter alone 3.789 ps, 38.91 ps, 4.0% and -0.21 ps a cycle (2694 CPU s, all met); with neither 2.341 ps, 39.20 ps, 7.6% and 0.31 ps a cycle (2503 CPU s). So the sub cell moved the loop, and the converter did not. Likely cause, read from the drift and the settling of section Power-up and not tested by a run of its own: the loop bench takes its preset from held runs of a few nanoseconds each, and the gate common mode of this cell settles through 100 kohm into about 20 fF over several nanoseconds, so the sub cells' input load and the ring frequency still move when the closed loop starts from that preset; the preset then sits a drift of 5 ps a reference cycle off, and the start and the phase step are spent on it. Fix, not yet built: a bias that settles within the held runs without feeding the output back (a switched or precharged gate bias at power-up, or a lower-impedance bias from a replica of the stage's mean), then the loop run again before the spacing rows. The tree keeps the DC-coupled sub cell of commit f4ed92a.

The sub cell's first pair was DC-coupled to the ring, so it switched where the two ring nodes of its input crossed each other. Every output and comparator input is taken through a self-biased, AC-coupled clock converter, which switches where each node crosses its own mean. With ring mismatch the two nodes of a pair sit at different means, and the two crossings differ by a few picoseconds with opposite sign on the complementary outputs. Because the comparator sees only one output of each pair and one trim code moves both, the trimmed odd phase landed about half that offset off and its complement about one and a half times.

The sub cell had the same fault inside itself. An offset of the first pair or of its loads reached the second pair as a DC offset, and an offset ahead of a limiting stage moves the rising and falling crossings in opposite directions. That duty error puts the two outputs of a sub cell apart, and the trim cannot see it.

## Design

In this design both stages of analog/sub_cell.sp are AC-coupled (16 fF into the 40-fin first pair and 12 fF into the 24-fin second pair, each passing about 0.9 of the swing). Each pair takes its gate bias from the mean of its own opposite output through a 50 kohm, 2 fF, 50 kohm filter, so the gate of the left device follows the output that it pulls down. The cell then switches at each input node's own mean, as the converters do, and the bias loop of each stage takes out part of its own pair and load offset. The replica dummies in analog/sub_line.sp load each replica output through the same 16 fF into a 40-fin gate.

## Band 15

The coupling and the bias loop lead the signal more at low frequency, so the new cell fell short of 3T/16 on the slow bands. With the sub band bank at 0.42 of band_bank its delay at code 32 was 3.17, 3.05 and 2.70 T/16 on bands 0, 3 and 15 at tt, and at ff the band 15 pair was still early at code 63 (pair error -0.29 ps), so sub_delay_balanced gave no value (sub_line bench, schematic, commit 16ecde0). The bank is now at 0.54 of band_bank. The sub_line bench (schematic, commit 46eb0de) gave these figures.

| Corner | trim_span (%) | sub_delay_balanced (ps) | trim_step_ratio | Balance codes | CPU (s) |
|---|---|---|---|---|---|
| tt | 13.66 | 0.323 | 2.547 | 26 to 28 | 161 |
| ff | 14.58 | 0.541 | 2.773 | 28 to 35 | 169 |

The larger bank lowers the share of the trim in the stage load. Before it the span was 16.26% at tt on band 15. At ss the bench stopped on band 15 with two ring edges in its 1.5 ns window (the first rising edge at 0.9997 ns, a period of 0.50 ns), so no ss figure was taken.

## Per-device figures

A proxy deck (the sub_line bench's ring, sub line and loads, draws on the sub and replica cells alone, seeds 1 to 4, edges taken at each node's mean as a converter takes them) splits the error of one cell at trim code 32 into a common part, which moves both outputs alike, and a duty part, which moves them apart. The figures are ps sigma a cell, from the schematic at tt, with the sub band bank at 0.42 of band_bank.

| Devices drawn | Common, DC-coupled cell | Duty, DC-coupled cell | Common, new cell | Duty, new cell |
|---|---|---|---|---|
| first pair | 0.17 | 1.29 | 0.15 | 0.21 |
| first loads | 0.92 | 1.50 | 1.02 | 0.13 |
| first tail | 1.69 | 0.04 | 1.56 | 0.03 |
| second pair | 0.12 | 1.28 | 0.10 | 0.88 |
| second loads | 1.27 | 0.62 | 1.39 | 0.43 |
| second tail | 0.52 | 0.00 | 0.53 | 0.01 |

The first stage's duty error is almost gone, because its output now enters an AC-coupled stage that switches at the output's own mean. The second stage feeds the converters and the replica, whose mean tracks the duty only weakly (a self-biased stage cancels only part of a trip-point shift, as in path_converter_self_bias.md), so about two thirds of its pair offset is left. The common part comes from the tails and loads and sets the difference between a sub cell and its replica, which the trim halves and leaves on both odd phases of the pair.

## Attempts

Spacing bench at tt (benches/spacing.py, ring and sub groups drawn, seeds 1 to 4, schematic), with the trimmed figure, the worst of each half and the RMS of the 64 trimmed spacing errors. The fallback column holds the 8 main phases, which the sub cell does not move.

| Cell | Trimmed (ps) | Trimmed half (ps) | Complement half (ps) | Sigma (ps) | Fallback (ps) |
|---|---|---|---|---|---|
| DC-coupled first pair (commit f4ed92a) | 9.48 | 5.62 | 9.48 | 3.54 | 4.97 |
| input AC-coupled, both gates at the input common mode | 6.73 | 6.73 | 6.42 | 3.13 | 4.71 |
| input AC-coupled, gates biased from the second stage outputs | 7.30 | 7.30 | 6.77 | 2.85 | 5.04 |
| both stages AC-coupled, each biased from its own output | 6.37 | 6.08 | 6.37 | 2.72 | 5.08 |
| the same with the sub band bank at 0.54 (commit 46eb0de) | 6.40 | 6.40 | 6.27 | 2.81 | 5.07 |

The first cell biased both gates from the mean of its two inputs. It took out the ring's offset (the complement half fell from 9.48 to 6.42 ps), but in the proxy the cell's own duty error grew from 2.6 to 4.4 ps sigma a cell, and the trimmed half rose to 6.73 ps. The cause of that growth was not isolated. The second cell held the mean of the two outputs equal through the first pair, which also corrected a pure DC offset of the last stage's loads with a duty error of its own. The last two rows hold the cell in the tree, before and after the band bank change of the next section.

With the sub group drawn alone (seeds 1 to 4, commit 46eb0de) the bench gave 3.09 ps worst, 3.09 ps on the trimmed half, 2.41 ps on the complement half and 1.76 ps sigma, against 2.90 ps sigma over 8 seeds with the DC-coupled cell (doc/spacing_sources.md).

With every group drawn (seeds 1 to 8, schematic, commit 46eb0de) the spacing bench at tt gave a trimmed figure of 9.77 ps (seed 6, phases 10 to 11), 7.31 ps on the trimmed half, 9.77 ps on the complement half and 3.50 ps sigma, against 12.32 ps and 4.87 ps sigma with the DC-coupled cell. The fallback figure stayed at 5.61 ps. The row is still open. What is left is the ring's own spacing error, which the fallback figure shows, and the common part of the sub and replica mismatch, which comes from the tails and loads.

## Power-up

The gate common mode has no loop gain, because the tail sets the pair current, and it charges through 100 kohm into about 20 fF. In the spacing bench's measurement deck (seed 1) the first gates sat at 0.43 V at 3 ns and 0.49 V at 6 ns, and the sub delay of phase 3 fell by 0.9 ps over the first six cycles of the run against 0.6 ps with the DC-coupled cell. A single 40 kohm bias resistor settled the common mode by 3 ns but fed enough of the output back to shorten the sub delay by about 8 ps, so the filter was kept.

The commits 16ecde0 and 46eb0de named here are in the history through merge 55f9949, which kept the tree's cells, so the cell can be checked out there.
