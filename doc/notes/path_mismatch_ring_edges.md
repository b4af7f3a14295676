# Phase path skew at the ring's own edges

The cells described here are not in the tree. Merged with the AC-coupled sub cell of sub_cell_input_edge.md and the segmented trim bank, the loop bench at tt lost lock_start_error and lock_typical_margin; run apart, that was the sub cell's doing (sub_cell_input_edge.md). With this converter alone on commit 4b30f47 (segmented trim bank in the tree; `signoff sim signoff/hanvern.toml BENCH --corner C`, own runs, schematic) the loop gave a lock spread of 3.789 ps, a start error of 38.91 ps and phase_step_agreement 4.0% at tt (2694 CPU s, against 2.341 ps, 39.20 ps and 7.6% without it), and 1.355 ps, 46.21 ps and 23.5% at ss (1702 CPU s; phase_step_agreement misses at ss without it too). The spacing bench gave 9.697 ps trimmed and 5.549 ps in fallback at tt, and 9.237 and 4.361 ps at ss. At ff the loop bench stopped: its timing run stalled at 3 ps during power-up (0.50 ns), and its rerun at 2 ps ran to the end time of 20.5 ns and then reported a time step too small there, at node aout#branch_1_0 of the logic's output bridge, so the bench failed with no figure. Its cause was not looked into, and the converter waits for it with the row phase_path_skew still missed. The tree keeps the converter and phase buffer of commit f4ed92a.

The phase path (clock_converter, phase_gate, phase_buffer) was sized against the path mismatch bench, which drove it with 24 ps trapezoids of 0.3 V and loaded it with 1 fF. That bench gave 0.54 to 0.58 ps sigma of edge skew over its 8 seeds, while the spacing bench with draws on the path group alone gave 1.64 ps sigma of one trimmed spacing and 1.62 ps in fallback at tt.

## Cause

The ring nodes are not trapezoids. In the spacing measurement deck at band 3 and fine 47 (tt, no mismatch) each even node swings 0.29 V (0.394 to 0.682 V), close to a sinusoid, with a 20 to 80% edge of 48 ps and 3.85 V/ns at its crossing. The odd nodes from the sub line swing 0.31 V at 4.9 V/ns, so they are faster than the even nodes, not slower.

The self-biased inverter of the converter sits near its own trip point, and its bias loop removes only part of a threshold draw: the loop holds the mean of its output equal to its input bias, so a trip-point shift leaves a duty error whose size is set by both the input slope and the supply. A slower input edge therefore moves the edge further for the same 15 mV. The skew of the old cells, taken as the root sum of squares of the edge shift that one 15 mV draw on each transistor gives, was 0.72 ps with the bench's trapezoids and 1.05 ps with the ring's waveform, 0.99 ps of it from the converter. The sampler load added 0.02 ps. An 8-seed sample of a sigma also varies by about 25%, and the old bench read low.

An adjacent spacing is the difference of two independent paths, so its sigma is 1.41 times the path's edge skew. With 1.05 ps a path this gives 1.49 ps a spacing, which with the 0.71 ps that the cells give with no mismatch at all accounts for the 1.64 ps of the spacing bench. The spacing budget of 0.5 ps for the phase path corresponds to 0.35 ps of edge skew a path.

## Fix

The converter of this design has a preamplifier ahead of each self-biased stage: an inverter with 0.15 fF of capacitive feedback and 1 Mohm for its bias, fed through 0.8 fF from the ring node. The feedback holds the inverter at its own trip point and keeps it linear over the ring swing, so its draws barely move the edge, and its gain of about 3 raises the edge rate into the self-biased stages. Each preamplifier inverts, so the one on inp drives the stage that drives out directly and the one on inn the stage with the output inverter. A resistor alone in the feedback gave more gain but a phase lead, which moved the path delay by 24 ps between 2.5 and 4 GHz and shifted it by 5.3 ps for a slower input edge, so the capacitive feedback was kept. The phase buffer has 5 fins up and 3 down, since only its rising edge clocks the sampler.

The path mismatch bench now drives sinusoids of the ring's swing, loads each path with a sampler and 1 fF of route, runs 32 seeds and prints the spacing sigma as well. The block figures and the spacing bench's path group are listed in the table below, all from the schematic.

| Figure | Before | After | Run |
|---|---|---|---|
| Edge skew, sum of single draws, ring waveform (ps) | 1.07 | 0.73 | per-transistor 15 mV draws at tt, spacing-deck waveform of ph0 and ph8 |
| Edge skew sigma, 32 seeds (ps, tt / ss / ff) | 0.94 / 1.08 / 0.86 | 0.85 / 0.98 / 0.78 | benches/blocks/path_mismatch.py |
| Trimmed spacing sigma, path group (ps) | 1.64 | 1.37 | spacing_sources.py --groups path at tt, commit 63691bf |
| Fallback spacing sigma, path group (ps) | 1.62 | 0.97 | as above |
| Trimmed spacing sigma and worst, no draws, one seed (ps) | 0.71, 1.06 | 0.81, 1.82 | spacing_sources.py group none at tt, commit cc9274d |
| Fallback spacing sigma and worst, no draws, one seed (ps) | 0.20, 0.34 | 0.11, 0.24 | as above |
| Path power at 4 GHz (uW) | 25.6 | 34.9 | benches/blocks/phase_path.sp at tt |
| Load on each ring node (fF) | 0.50 and 0.70 | 0.57 | as above |
| Path delay (ps, tt / ss) | 19.6 / 26.7 | 22.7 / 33.5 | as above |
| Settled within 1 ps after power-up at ss (ns) | 3.8 | 4.0 | benches/blocks/phase_path.sp at ss |
| Shift for 1.5 times slower input edges at ss (ps) | 1.89 | 1.61 | benches/blocks/path_range.sp at ss |

Without the no-draw error the path group alone gives about 1.10 ps a trimmed spacing and 0.96 ps in fallback, against 1.48 and 1.61 before. The error with no draws at all grew on the trimmed phases (worst 1.82 ps against 1.06), which has not yet been looked into. The path still misses its 0.5 ps spacing budget. The converter's self-biased stages remain the largest term, and a further step needs either faster ring edges or the phase outputs inside the trim.

The commits 63691bf and cc9274d named here are in the history through merge 55f9949, which kept the tree's cells, so the cell can be checked out there.
