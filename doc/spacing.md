# Phase spacing over mismatch

The spacing bench (benches/spacing.py) measures the adjacent spacing of the 16 phases after the vernier has trimmed the sub line, and of the 8 main phases in fallback, on transistors with threshold mismatch. ASAP7 gives no mismatch samples, so the bench loops over seeds 1 to 8 and gives every drawn transistor its own `delvtrand` from a normal draw of 15 mV sigma. The draw is keyed by the seed and the transistor's path in the core (for example `xcore.xsub.xsub0.nleft_a`), so the search deck and the measurement deck give the same transistor the same offset.

| Group | Transistors drawn |
|---|---|
| ring | delay cells, band banks, fine DAC and replica bias (`xcore.xdco`) |
| sub | sub and replica cells with their band and trim banks (`xcore.xsub.xsub0` to `xsub3`, `xreplica0` to `xreplica3`) |
| comparator | the four bb_comparators with their sa_flops (`xcmp0` to `xcmp3`) and the clock converters feeding them (`xcore.xclk6` to `xclk12`, `xcore.xrclk6` to `xrclk12`) |
| path | the 16 phase paths, converter, gate and buffer (`xcore.xpath0` to `xpath15`) |

Code drivers, divider, prescaler, retimer, samplers, the dummy converters and the sub line's dummy input devices take no draw.

## Decks

Each seed runs three kinds of deck, one after another.

1. Frequency runs (benches/spacing_search.sp with the logic held in reset) at the band and fine code that give 4.0 GHz in the model bench. A fine code outside 4 to 59 moves the band by one for every 7% and the run is repeated at the new band, at most three runs.
2. The search (benches/spacing_search.sp) holds the ring, the sub line with its replicas, the eight clock converters that feed the comparators and the four bb_comparators, wired as in analog/core.sp and analog/clocking.sp. The converter inputs that the deck leaves out are 0.5 fF a pin on their nodes, and the retimer inputs on c6 to c12 are 2-fin inverters. The vernier, the mode switch and the strobe enable run in d_cosim (benches/spacing_cosim.sv, one 6-bit input vector and one 27-bit output vector) with CALIBRATE at 1, so the six-step binary search from mid-scale runs in each chopper polarity and keeps the mean. The codes are read from the 24 trim driver outputs 60 ps before the end of the run, after `searched` has risen.
3. The measurement (benches/spacing_measure.sp) holds the clocking block of analog/clocking.sp with a sampler on each phase, at the band, the fine code corrected for the frequency of the search run and the found trim codes. The odd gates are open for 3.5 cycles and then closed.

The logic runs on a 4 GHz bench clock. Each search decision reads the comparator bit from the second synchroniser flop five clock cycles after the code moved, so the strobe it reads came at least one ring cycle after the trims had settled. A faster clock would leave less than a ring cycle between the trim change and the strobe that is read.

Both decks power up from zero under a supply ramp with a kick into the ring at 3 ns (doc/notes/spacing_operating_point.md). The logic leaves reset at 3.5 ns at tt and ff and at 4.5 ns at ss. The ff search runs at a 1.5 ps maximum step, below the stall ladder, because it stalled at 2 ps. The other decks start on the ladder of deck.Corner.run.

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
