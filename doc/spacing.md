# Phase spacing over mismatch

The spacing bench (benches/spacing.py) measures the adjacent spacing of the 16 phases after the vernier has trimmed the sub line, and of the 8 main phases in fallback, on transistors with threshold mismatch. ASAP7 gives no mismatch samples, so the bench loops over seeds 1 to 8 and gives every drawn transistor its own `delvtrand` from a normal draw of 15 mV sigma. The draw is keyed by the seed and the transistor's path in the core (for example `xcore.xsub.xsub0.nleft_a`), so the search deck and the measurement deck give the same transistor the same offset.

| Group | Transistors drawn |
|---|---|
| ring | delay cells, band banks and replica bias (`xcore.xdco`, all but `xdac`) |
| sub | sub and replica cells with their band and trim banks (`xcore.xsub.xsub0` to `xsub3`, `xreplica0` to `xreplica3`) |
| comparator | the four bb_comparators with their sa_flops (`xcmp0` to `xcmp3`) and the clock converters feeding them (`xcore.xclk6` to `xclk12`, `xcore.xrclk6` to `xrclk12`) |
| path | the 16 phase paths, converter, gate and buffer (`xcore.xpath0` to `xpath15`) |

Code drivers, the fine DAC, divider, prescaler, retimer, samplers, the dummy converters and the sub line's dummy input devices take no draw. The fine DAC is left out because its draws moved the ring by up to half its frequency, so that some seeds could not reach 4.0 GHz on any band (doc/notes/spacing_dac_reference_mismatch.md), and the rows are judged at 4.0 GHz.

## Decks

Each seed runs two decks, one after another.

1. The search (benches/spacing_search.sp) holds the ring, the sub line with its replicas, the eight clock converters that feed the comparators and the four bb_comparators, wired as in analog/core.sp and analog/clocking.sp. The converter inputs that the deck leaves out are 0.5 fF a pin on their nodes, and the retimer inputs on c6 to c12 are 2-fin inverters. The vernier, the mode switch and the strobe enable run in d_cosim (benches/spacing_cosim.sv, one 6-bit input vector and one 27-bit output vector) with CALIBRATE at 1, so the six-step binary search from mid-scale runs in each chopper polarity and keeps the mean. The codes are read from the 24 trim driver outputs 60 ps before the end of the run, after `searched` has risen. The search runs at the band and fine code that give 4.0 GHz in the model bench at the corner, and the frequency of its ring sets the codes of the measurement. A fine code outside 4 to 59 moves the band by one for every 7%.
2. The measurement (benches/spacing_measure.sp) holds the clocking block of analog/clocking.sp with a sampler on each phase, at the band and fine code aimed from the search run and the found trim codes. The odd gates are open for 3.5 cycles and then closed.

The logic runs on a 4 GHz bench clock. Each search decision reads the comparator bit from the second synchroniser flop five clock cycles after the code moved, so the strobe it reads came at least one ring cycle after the trims had settled. A faster clock would leave less than a ring cycle between the trim change and the strobe that is read.

Both decks power up from zero under a supply ramp with a kick into the ring at 3 ns (doc/notes/spacing_operating_point.md). The logic leaves reset at 3.5 ns at tt and ff and at 4.5 ns at ss. The ff search runs at a 1.5 ps maximum step, below the stall ladder, because it stalled at 2 ps. The measurement starts at 3 ps at tt and ss and at 2 ps at ff, because it stalled on the band nets at 5 ps in five of eight tt seeds and at 3 ps at ff. The search decks at tt and ss start at 3 ps.

## Figures

Rising edges of each phase are taken at vdd/2 over three cycles. Each phase takes the edge nearest its nominal place (p/16 of a period after phase 0), so a phase that passes its neighbour gives a negative spacing and a large error, not a failed run. The spacings and their worst error come from edges.adjacent_spacing against T/16 (T/8 in fallback) of the period measured on phase 0.

| Figure | Meaning |
|---|---|
| trimmed_error_ps | Worst adjacent spacing error of the 16 phases, worst seed |
| fallback_error_ps | Worst adjacent spacing error of the 8 main phases with the odd gates closed, worst seed |
| trimmed_error_share_pct, fallback_error_share_pct | The same errors as a share of T/16 and T/8 |
| trimmed_half_error_ps | Worst error of the spacings into and out of phases 3, 5, 7 and 9, whose replicas are compared |
| complement_half_error_ps | The same for phases 11, 13, 15 and 1 |
| seedN_code0 to seedN_code3 | Trim code of each pair found by the search |
| seedN_rail_codes, rail_codes | Codes within 2 of a rail (0 to 2, 61 to 63), a seed and over all seeds |
| seedN_band, seedN_fine, seedN_frequency_ghz | Codes and measured frequency of the measurement run |
| seeds_off_target | Seeds whose measured frequency lies more than 2% from 4.0 GHz |
| cpu_s, simulated_ns, time_points, stalls | Cost of the ngspice runs and reruns after a stall |

The bench writes spacings.csv (16 spacings of every seed and 8 in fallback) and codes.csv to its run folder. `make spacing` runs it at tt and draws the 16 spacings of the worst seed to doc/spacing.png with doc/plots/spacing.py. The bench takes `--parallel N` to run seeds side by side, `--groups` to draw on some groups only and `--seeds` for other seeds. The sign-off run uses the defaults.

## Results

The figures below are from the sign-off run of commit 036e11e (one whole `bash .ci/run` on a clean clone, schematic, cells of commit 3197560 with the segmented trim bank). Both rows are missed at every corner. The machine ran every bench of the sign-off run at once, so the CPU seconds are higher than on an idle machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| trimmed_error_ps (limit 5) | 13.410 (seed 6) | 13.205 (seed 6) | 26.772 (seed 6) |
| fallback_error_ps (limit 4) | 5.606 (seed 4) | 4.754 (seed 4) | 8.125 (seed 6) |
| trimmed_error_share_pct | 86.63 | 84.77 | 178.68 |
| fallback_error_share_pct | 18.15 | 15.26 | 27.13 |
| trimmed_half_error_ps | 10.750 | 7.080 | 26.772 |
| complement_half_error_ps | 13.410 | 13.205 | 19.046 |
| rail_codes | 0 | 0 | 4 |
| seeds_off_target | 0 | 0 | 8 |
| stalls | 0 | 0 | 0 |
| simulated_ns | 208.96 | 225.02 | 208.95 |
| time_points | 77316 | 83016 | 140096 |
| cpu_s | 1628.4 | 1645.4 | 2771.7 |

| Seed | Corner | Band, fine | Search GHz | Measured GHz | Codes | Trimmed, trimmed half, complement half, fallback (ps) |
|---|---|---|---|---|---|---|
| 1 | tt | 3, 49 | 3.984 | 4.015 | 22 14 19 17 | 5.41, 5.41, 4.32, 4.44 |
| 2 | tt | 3, 9 | 4.301 | 4.075 | 30 31 21 21 | 5.14, 5.14, 4.18, 3.37 |
| 3 | tt | 3, 10 | 4.295 | 4.025 | 20 18 29 42 | 7.71, 5.43, 7.71, 4.11 |
| 4 | tt | 4, 36 | 4.367 | 4.031 | 19 34 19 34 | 12.44, 5.08, 12.44, 5.61 |
| 5 | tt | 4, 37 | 4.356 | 4.033 | 31 23 28 26 | 6.01, 5.96, 6.01, 3.94 |
| 6 | tt | 3, 20 | 4.211 | 4.037 | 9 19 28 35 | 13.41, 10.75, 13.41, 4.78 |
| 7 | tt | 4, 38 | 4.353 | 4.037 | 34 34 26 28 | 4.34, 4.04, 4.34, 5.51 |
| 8 | tt | 4, 11 | 4.566 | 4.055 | 22 31 28 22 | 5.98, 5.98, 4.60, 5.59 |
| 1 | ss | 1, 40 | 3.883 | 4.008 | 27 22 26 25 | 5.75, 5.75, 4.59, 3.98 |
| 2 | ss | 1, 21 | 4.016 | 4.022 | 33 32 27 28 | 4.49, 4.49, 2.14, 2.95 |
| 3 | ss | 1, 5 | 4.125 | 4.017 | 24 24 31 36 | 5.31, 4.31, 5.31, 3.82 |
| 4 | ss | 2, 29 | 4.236 | 4.012 | 26 34 23 34 | 10.89, 6.39, 10.89, 4.75 |
| 5 | ss | 2, 32 | 4.217 | 4.019 | 30 23 29 28 | 5.34, 5.29, 5.34, 3.28 |
| 6 | ss | 1, 8 | 4.105 | 4.012 | 18 25 30 29 | 13.21, 7.08, 13.21, 4.07 |
| 7 | ss | 1, 4 | 4.127 | 4.012 | 32 35 29 31 | 4.57, 4.57, 3.59, 3.93 |
| 8 | ss | 2, 29 | 4.242 | 4.016 | 24 30 32 26 | 3.68, 2.70, 3.68, 4.66 |
| 1 | ff | 6, 12 | 4.459 | 4.132 | 11 0 1 2 | 7.57, 7.57, 6.98, 7.34 |
| 2 | ff | 8, 12 | 5.020 | 4.200 | 21 28 10 7 | 6.33, 6.33, 5.54, 3.89 |
| 3 | ff | 7, 34 | 4.546 | 4.116 | 15 10 27 51 | 10.03, 6.76, 10.03, 4.75 |
| 4 | ff | 7, 28 | 4.598 | 4.113 | 10 40 13 33 | 14.86, 7.32, 14.86, 4.66 |
| 5 | ff | 7, 27 | 4.602 | 4.113 | 34 21 28 27 | 7.48, 7.48, 6.65, 4.15 |
| 6 | ff | 8, 27 | 4.885 | 4.171 | 32 0 15 42 | 26.77, 26.77, 19.05, 8.12 |
| 7 | ff | 7, 6 | 4.788 | 4.123 | 36 34 19 25 | 6.57, 6.57, 5.39, 7.72 |
| 8 | ff | 8, 8 | 5.052 | 4.165 | 16 32 22 17 | 8.96, 8.96, 7.76, 7.01 |

The worst trimmed spacing touches a complement odd phase (11, 13, 15 or 1), which no comparator sees, in 5, 5 and 2 of the 8 seeds at tt, ss and ff (design review R19, doc/notes/spacing_sub_line_after_trim.md). At ff the codes sit below mid-scale in most pairs, and four codes lie within 2 of a rail (seed 1 with codes 0, 1 and 2, seed 6 with one at 0), where the binary bank in the sign-off run of commit e4c8af3 left one (seed 6 at 2; doc/notes/spacing_ff_trim_range.md). The segmented trim bank balances about 5 codes lower than the binary bank (22, 23 and 27 on bands 0, 3 and 15 at tt), and its fixed loads were not yet moved to bring the balance back to mid-scale (doc/notes/trim_step_at_carry.md). Against that run the trimmed figure moved from 12.32, 13.07 and 25.63 ps to 13.41, 13.21 and 26.77 ps, and the fallback figure stayed within 0.02 ps. The mismatch raises the ring's frequency at the corner's codes by up to 14% at tt, 6% at ss and 26% at ff (search GHz above; the draws on the replica bias alone moved it by about 8% in the earlier runs below), so the measurement lands on another band. At ff the aim from the search run, which takes a band as 7% of frequency, put every seed 2.8 to 5.0% above 4.0 GHz, and the errors there are taken against T/16 of the measured period. A second measurement aimed from the first would bring the ff seeds to 4.0 GHz at the cost of one more measurement deck a seed, and was not built.

Each seed costs one search deck of 19.75 ns and one measurement deck of about 6.4 ns. The bench is over its line of 18 CPU minutes a corner at every corner (27.1, 27.4 and 46.2 in the sign-off run above; 33.6, 33.9 and 50.3 in the sign-off run of commit e4c8af3 and 23.6, 23.6 and 39.2 in a whole run on commit 0e57086 with the binary bank), and the ff search at a 1.5 ps step is its most costly part.

Earlier runs with the fine DAC drawn as well (bench of commits f5d7019 and 67e0814, outside or through `signoff sim`) gave 19.97, 12.74 and 28.97 ps trimmed and 8.40, 6.33 and 12.47 ps in fallback at tt, ss and ff, with one to three seeds unable to reach 4.0 GHz (doc/notes/spacing_dac_reference_mismatch.md). The by-source split in doc/spacing_sources.md was made again on the cells with the segmented trim bank, without the fine DAC drawn.

![Spacings of the worst seed](spacing.png)

doc/spacing.png shows the 16 spacings of seed 6 at tt from the sign-off run of commit 036e11e (schematic). Spacings from an even phase to the next are blue, those from an odd phase orange, and the grey band is T/16 plus or minus 5 ps.
