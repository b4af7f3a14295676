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

The figures below are from the sign-off run of commit e4c8af3 (one whole `bash .ci/run` on a clean clone, schematic, cells of commit 7dc4541). Both rows are missed at every corner. The machine ran every bench of the sign-off run at once, so the CPU seconds are higher than on an idle machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| trimmed_error_ps (limit 5) | 12.320 (seed 6) | 13.065 (seed 6) | 25.627 (seed 6) |
| fallback_error_ps (limit 4) | 5.621 (seed 8) | 4.764 (seed 4) | 8.122 (seed 6) |
| trimmed_error_share_pct | 79.58 | 83.73 | 170.98 |
| fallback_error_share_pct | 18.23 | 15.32 | 27.11 |
| trimmed_half_error_ps | 10.336 | 7.139 | 25.627 |
| complement_half_error_ps | 12.320 | 13.065 | 17.959 |
| rail_codes | 0 | 0 | 1 |
| seeds_off_target | 0 | 0 | 8 |
| stalls | 0 | 0 | 0 |
| simulated_ns | 208.96 | 225.02 | 208.95 |
| time_points | 77316 | 83016 | 140096 |
| cpu_s | 2014.2 | 2035.4 | 3019.9 |

| Seed | Corner | Band, fine | Search GHz | Measured GHz | Codes | Trimmed, trimmed half, complement half, fallback (ps) |
|---|---|---|---|---|---|---|
| 1 | tt | 3, 49 | 3.983 | 4.015 | 29 19 24 23 | 5.74, 5.74, 3.99, 4.40 |
| 2 | tt | 3, 9 | 4.301 | 4.075 | 36 37 28 27 | 5.58, 5.58, 3.97, 3.34 |
| 3 | tt | 3, 10 | 4.295 | 4.025 | 26 24 35 47 | 7.69, 5.61, 7.69, 4.12 |
| 4 | tt | 4, 36 | 4.366 | 4.030 | 25 39 25 39 | 12.00, 5.10, 12.00, 5.42 |
| 5 | tt | 4, 38 | 4.355 | 4.040 | 36 29 34 31 | 5.77, 5.71, 5.77, 3.92 |
| 6 | tt | 3, 20 | 4.211 | 4.037 | 15 25 33 39 | 12.32, 10.34, 12.32, 4.78 |
| 7 | tt | 4, 38 | 4.353 | 4.036 | 39 39 32 34 | 4.52, 4.20, 4.52, 5.50 |
| 8 | tt | 4, 11 | 4.567 | 4.055 | 29 37 34 29 | 6.23, 6.23, 4.93, 5.62 |
| 1 | ss | 1, 40 | 3.882 | 4.008 | 31 29 32 31 | 6.44, 6.44, 4.89, 3.98 |
| 2 | ss | 1, 21 | 4.016 | 4.022 | 39 37 33 33 | 4.77, 4.77, 1.82, 2.87 |
| 3 | ss | 1, 5 | 4.125 | 4.017 | 31 31 37 42 | 5.26, 4.22, 5.26, 3.83 |
| 4 | ss | 2, 30 | 4.235 | 4.018 | 32 40 29 39 | 10.18, 6.65, 10.18, 4.76 |
| 5 | ss | 2, 32 | 4.218 | 4.018 | 36 30 34 34 | 5.38, 5.31, 5.38, 3.35 |
| 6 | ss | 1, 7 | 4.106 | 4.006 | 23 32 36 35 | 13.06, 7.14, 13.06, 4.07 |
| 7 | ss | 1, 4 | 4.128 | 4.012 | 38 40 35 37 | 4.35, 4.35, 3.33, 3.94 |
| 8 | ss | 2, 29 | 4.242 | 4.016 | 31 36 39 33 | 4.16, 2.59, 4.16, 4.66 |
| 1 | ff | 6, 12 | 4.457 | 4.131 | 16 3 7 8 | 7.95, 7.95, 7.16, 7.26 |
| 2 | ff | 8, 12 | 5.019 | 4.200 | 27 33 16 12 | 6.17, 6.17, 5.37, 3.88 |
| 3 | ff | 7, 34 | 4.545 | 4.116 | 20 14 32 57 | 10.27, 5.93, 10.27, 4.75 |
| 4 | ff | 7, 28 | 4.597 | 4.113 | 16 45 19 39 | 14.79, 7.44, 14.79, 4.64 |
| 5 | ff | 7, 27 | 4.601 | 4.113 | 39 27 33 31 | 7.38, 7.38, 6.35, 4.15 |
| 6 | ff | 8, 27 | 4.882 | 4.170 | 32 2 20 47 | 25.63, 25.63, 17.96, 8.12 |
| 7 | ff | 7, 6 | 4.786 | 4.122 | 41 39 24 31 | 6.27, 6.27, 5.48, 7.72 |
| 8 | ff | 8, 8 | 5.051 | 4.165 | 23 38 28 22 | 9.14, 9.14, 8.04, 7.03 |

The worst trimmed spacing touches a complement odd phase (11, 13, 15 or 1), which no comparator sees, in 5, 5 and 2 of the 8 seeds at tt, ss and ff (design review R19, doc/notes/spacing_sub_line_after_trim.md). At ff the codes sit below mid-scale in most pairs and one code (seed 6, pair 1 at 2) lies within 2 of a rail (doc/notes/spacing_ff_trim_range.md). The mismatch raises the ring's frequency at the corner's codes by up to 14% at tt, 6% at ss and 26% at ff (search GHz above; the draws on the replica bias alone moved it by about 8% in the earlier runs below), so the measurement lands on another band. At ff the aim from the search run, which takes a band as 7% of frequency, put every seed 2.8 to 5.0% above 4.0 GHz, and the errors there are taken against T/16 of the measured period. A second measurement aimed from the first would bring the ff seeds to 4.0 GHz at the cost of one more measurement deck a seed, and was not built.

Each seed costs one search deck of 19.75 ns and one measurement deck of about 6.4 ns. The bench is over its line of 18 CPU minutes a corner at every corner (33.6, 33.9 and 50.3 in the sign-off run above, 23.6, 23.6 and 39.2 in a second whole run on commit 0e57086 that gave the same figures), and the ff search at a 1.5 ps step is its most costly part.

Earlier runs with the fine DAC drawn as well (bench of commits f5d7019 and 67e0814, outside or through `signoff sim`) gave 19.97, 12.74 and 28.97 ps trimmed and 8.40, 6.33 and 12.47 ps in fallback at tt, ss and ff, with one to three seeds unable to reach 4.0 GHz (doc/notes/spacing_dac_reference_mismatch.md). The by-source split in doc/spacing_sources.md comes from those runs, so its ring group includes the fine DAC.

![Spacings of the worst seed](spacing.png)

doc/spacing.png shows the 16 spacings of seed 6 at tt from the sign-off run of commit e4c8af3 (schematic). Spacings from an even phase to the next are blue, those from an odd phase orange, and the grey band is T/16 plus or minus 5 ps.
