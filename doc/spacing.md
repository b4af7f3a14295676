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

The tt figures are from `signoff sim signoff/hanvern.toml spacing --corner tt` with the bench of commit f5d7019, the ss figures from `benches/at_crossing.sh spacing ss` with the same bench (the header and cells that signoff writes, outside the sign-off run). Both are on the cells of commit 7dc4541 (schematic, transistors). Both rows are missed at both corners.

| Figure | tt | ss |
|---|---|---|
| trimmed_error_ps (limit 5) | 19.972 (seed 3) | 12.744 (seed 6) |
| fallback_error_ps (limit 4) | 8.396 (seed 3) | 6.332 (seed 3) |
| trimmed_error_share_pct | 88.77 | 81.25 |
| fallback_error_share_pct | 19.33 | 15.42 |
| trimmed_half_error_ps | 12.294 | 7.975 |
| complement_half_error_ps | 19.972 | 12.744 |
| rail_codes | 0 | 0 |
| seeds_off_target | 1 | 2 |
| stalls | 5 | 0 |
| simulated_ns | 275.90 | 305.94 |
| time_points | 91949 | 95615 |
| cpu_s | 1675.5 | 1434.4 |

| Seed | tt band, fine | tt GHz | tt codes | tt trimmed, complement half, fallback (ps) | ss band, fine | ss GHz | ss codes | ss trimmed, complement half, fallback (ps) |
|---|---|---|---|---|---|---|---|---|
| 1 | 5, 30 | 3.931 | 32 22 28 27 | 5.27, 4.62, 3.77 | 2, 13 | 4.008 | 35 31 34 34 | 5.02, 4.77, 3.79 |
| 2 | 2, 36 | 4.067 | 31 35 24 22 | 6.02, 3.07, 3.54 | 0, 36 | 4.048 | 38 37 31 31 | 4.30, 1.25, 3.05 |
| 3 | 0, 63 | 2.778 | 16 15 27 50 | 19.97, 19.97, 8.40 | 0, 63 | 2.902 | 24 26 32 47 | 11.50, 11.50, 6.33 |
| 4 | 6, 33 | 4.001 | 26 42 26 43 | 11.87, 11.87, 5.28 | 2, 16 | 4.056 | 33 40 30 39 | 10.01, 10.01, 4.59 |
| 5 | 0, 63 | 4.003 | 36 27 32 31 | 7.52, 7.52, 4.61 | 0, 63 | 3.590 | 35 27 33 32 | 7.09, 6.90, 4.43 |
| 6 | 3, 7 | 3.974 | 13 24 33 39 | 12.55, 12.55, 4.99 | 1, 8 | 3.984 | 21 32 35 34 | 12.74, 12.74, 4.16 |
| 7 | 10, 33 | 4.074 | 46 50 39 45 | 4.38, 3.18, 3.81 | 5, 26 | 4.000 | 46 51 44 47 | 6.82, 5.14, 4.40 |
| 8 | 3, 9 | 4.038 | 28 37 32 27 | 7.07, 5.90, 5.98 | 1, 17 | 4.011 | 30 36 38 31 | 3.10, 2.92, 4.81 |

Seed 3 reaches only 2.78 GHz at tt and 2.90 GHz at ss at band 0 and fine code 63, and seed 5 only 3.59 GHz at ss, because the fine DAC's reference moves with the draws (doc/notes/spacing_dac_reference_mismatch.md). Their errors are taken against T/16 of the frequency they reach. Without those seeds the worst trimmed error is 12.55 ps at tt (seed 6) and 12.74 ps at ss (seed 6), and the worst fallback error 5.98 ps at tt (seed 8) and 4.81 ps at ss (seed 8), so both rows are missed without them too. In most seeds the worst spacing touches a complement phase (11, 13, 15 or 1), which no comparator sees (doc/notes/spacing_sub_line_after_trim.md). No found code lies within 2 of a rail.

At ff the bench was run outside the sign-off run in two parts with the bench of commit 67e0814, because a run of its 8 seeds one after another would not have ended in time. `benches/at_crossing.sh spacing ff` ran seeds 1 to 6 and was stopped in seed 7, so it printed no figures, and its seeds were evaluated from their saved waves with the bench's own functions (read_trims, windows, spacing_of, half_errors). The bench with `--seeds 5 6 7 8 --parallel 3`, with the same header and cells, ran seeds 5 to 8 and gave the same figures for seeds 5 and 6 as the evaluation of the first part. The ff search runs at a 1.5 ps step and took 15 reruns after stalls in the four seeds of the second part.

| Seed | ff band, fine | ff GHz | ff codes | ff trimmed, complement half, fallback (ps) |
|---|---|---|---|---|
| 1 | 9, 0 | 4.023 | 23 7 13 13 | 5.27, 3.64, 6.01 |
| 2 | 7, 17 | 4.093 | 3 22 0 0 | 12.16, 11.09, 5.03 |
| 3 | 0, 63 | 3.211 | 1 8 10 46 | 28.97, 25.67, 12.47 |
| 4 | 11, 23 | 4.037 | 16 47 19 44 | 12.90, 12.90, 4.87 |
| 5 | 5, 53 | 4.060 | 40 24 32 34 | 8.11, 7.56, 4.25 |
| 6 | 9, 26 | 4.023 | 24 0 22 55 | 23.80, 15.86, 7.98 |
| 7 | 15, 0 | 4.191 | 49 51 35 42 | 3.33, 3.33, 4.68 |
| 8 | 8, 27 | 4.002 | 19 40 26 20 | 9.51, 8.01, 7.52 |

At ff the worst trimmed error is 28.97 ps and the worst fallback error 12.47 ps (both seed 3, which reaches only 3.21 GHz), and 23.80 and 7.98 ps without it (seed 6). Four codes lie within 2 of a rail (seed 2 twice, seeds 3 and 6 once), and most codes sit below mid-scale, so the trim range is short at ff under mismatch. Seed 7 runs at 4.19 GHz at band 15 and fine code 0, the slowest codes, and seeds 2, 3 and 7 are more than 2% from 4.0 GHz. The second part took 1558 CPU seconds for its four seeds (146.8 ns, 84143 time points), and the first part 2219 CPU seconds for six seeds and part of the seventh.

The bench takes about 28 CPU minutes at tt and 24 at ss for its 8 seeds, against the 18 minutes of its line in the plan's run budget. A seed costs three or four frequency runs of 4.7 ns, a search of 19.75 ns and a measurement of about 6.4 ns. The tt stalls were all in measurement runs at 5 ps, each rerun at 3 ps.

![Spacings of the worst seed](spacing.png)

doc/spacing.png shows the 16 spacings of seed 3 from the tt run above (signoff sim, bench of commit f5d7019, cells of commit 7dc4541, schematic). Spacings from an even phase to the next are blue, those from an odd phase orange, and the grey band is T/16 plus or minus 5 ps. Seed 3 runs at 2.78 GHz, so its T/16 is 22.5 ps.
