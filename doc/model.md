# Model bench

The model bench holds the loop's behaviour to the circuits at each corner. benches/model.py first measures the blocks in short transistor decks through the corner header and netlist that signoff supplies, then writes the measured values into a SystemVerilog package, builds the real-number models of model/ with the loop logic of rtl/ in Verilator, and runs the loop cases. Nothing is carried from one corner or bench to another, and every value of the package comes from the runs of that corner.

## Block measurements

| Deck | Circuit | Codes | Result |
|---|---|---|---|
| bands | Ring with the sub line, code drivers and the converter loads of every node | Every band at fine 0, then every band at fine 63, 1.5 ns a band, frequency over the last 1.1 ns | Band table, and the band of 4.0 GHz |
| bands_cold, bands_hot | As bands, under a copy of the corner header whose .temp line is set to -40 or 125 C | As bands | Band tables at the ends of the temperature range, for the drift case |
| trim_fine | As bands, on the band of 4.0 GHz | Trims 0, 32 and 63 at the fine code of 4.0 GHz, then fine 0, 16, 31, 32, 48 and 63, 3 ns a fine code | Trim step and untrimmed error of each pair, fine-code shape |
| tdc | Reference buffer and TDC, stop clocking late in each cycle | | LSB from the first tap to the last, three edges |
| divider | Divider at ratio 16 from a 4.0 GHz clock, after a restart | | Clock-to-output delay, count checked |

The corner's own band table serves as the end at its own temperature, so tt runs both end decks, ss runs bands_cold and ff runs bands_hot. The end decks run on threads of their own beside the corner's decks, and their fine DAC presets come from the table entries at the corner's process and supply at -40 and 125 C. The end tables are written to drift_bands.csv.

The band of 4.0 GHz is the band whose fine code for 4.0 GHz lies at least 8 codes inside either end, the nearest to mid-scale if several do. If no band does, the bench stops with the span of the table.

## Model

| Model | Equation or behaviour |
|---|---|
| dco_model | f = scale (low[band] + (high[band] - low[band]) (shape(fine) + dither x shape(31)/31)), shape interpolated between the six measured codes. In the drift case low and high of every band are interpolated linearly in temperature between the tables at -40 and 125 C |
| divider_model | Count of the held ratio, restart sampled on the DCO edge, stop delayed by the divider delay plus the retimer phase times T/8 |
| tdc_model | Level floor(t / LSB) of the stop time t after the reference edge, 16 levels |
| sub_line_model | Pair error = offset + (trim - 32) x trim step, comparator offset added and swapped by the chopper, bit set at chop 0 when the replica is early |

Each model asserts on unknown codes, a DCO outside 0.5 to 12 GHz, a band whose frequency does not rise with the fine code, a ratio change outside restart, a retimer select that is not one-hot, and a stop more than a reference period from the reference. The bench fails if any assertion fires.

The pair offsets are the measured untrimmed pair errors plus stated mismatch offsets of 7.0, -7.0, 3.5 and -3.5 ps (15 mV of threshold mismatch moves a sub or replica cell by about 15% of 3T/16). The comparator offsets are 3.0, -3.0, 3.0 and -3.0 ps.

## Cases

The cases run in one simulation, from reset, at ratio 16 with calibration enabled.

| Case | Stimulus | Figure |
|---|---|---|
| Vernier | Cold start, logged from the first comparator strobe until 100 cycles after the odd gates open | vernier_settle_ns, the time until every pair error stays within 1 ps, printed only when vernier_fail is clear and the pairs end within 1 ps. vernier_residual_ps is the worst pair error at the end |
| Phase steps | 256 reference phase steps of 4 TDC LSB, alternating in sign, held 160 to 182 cycles | bandwidth_mhz and peaking_db of the mean step response over 128 cycles |
| Ratio changes | Every ordered pair of ratios 12 to 16, 1,000 cycles after each write | relock_ns, the worst time from the write until the stop error stays within 10 ps of its mean over the last 200 cycles, printed only when every change settles |
| TDC step | The logic's own measurement at the first lock of the vernier case | tdc_step_lsb, the step of one main phase that the logic measured (tdc_scale over 128 times the ratio), against tdc_step_model_lsb, T/8 of the locked period over the model's TDC LSB. tdc_step_bias_pct is the error with its sign and tdc_step_error_pct its magnitude. Neither is printed when the measurement clipped |
| Pull-in | The DCO moved 1% fast in lock | pull_in_ns until lock is held again. The bench fails if the loop does not lock within 60,000 cycles |
| Drift | After the pull-in, from each end in turn (125 C, then -40 C): the logic disabled, scale 1.0 and the band table of that end, then enabled, so every ratio is calibrated there. Each ratio from 12 to 16 is written and locked, and the band table then moves linearly to the other end over 100,000 cycles (400 us), holds 2,000 cycles, moves back over 100,000 cycles and holds 2,000. Fine shape, TDC, divider and gains stay as they are | drift_lock_losses, the falling edges of locked after the ratio's first lock, summed over the ten cases. drift_hops counts band changes in lock and drift_saturated_cycles the cycles in lock with TDC level 0 or 16. drift_unlocked_at_end counts cases that end without lock, and drift_losses_without_hop the losses with no hop since the last lock. For the first loss the bench prints the end of calibration, the ratio, the band and the band it last hopped from, and the temperature of the band table |

The drift runs far faster than temperature moves in use, so the loop follows it with a small constant error. Each case logs one record with its band at the start, the lowest and highest band reached in lock, its hops, losses and saturated cycles, and each loss of lock logs its own record. The bench fails if a case has no record, a malformed one, or a count of losses that does not match its loss records.

The bandwidth and peaking come from the discrete Fourier transform of the step response, taken as an impulse response after normalising to its final value. The 3 dB point is interpolated in log frequency. A change that does not lock is marked in the log, and the bench then prints relock_failures with the first failed change and no relock_ns.

## Results

From `signoff sim signoff/hanvern.toml model` at the three corners on commit 67ec540 (schematic, with the models fitted at each corner). The three corners ran side by side.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band of 4.0 GHz, fine code | 2, 21.12 | 2, 27.14 | 2, 32.91 |
| Fine gain (MHz a code) | 8.29 | 6.80 | 8.52 |
| TDC LSB (ps) | 6.211 | 7.957 | 5.153 |
| Trim step (ps a code) | 0.861 | 0.807 | 0.869 |
| Divider delay (ps) | 54.2 | 80.4 | 37.6 |
| relock_ns | 218 (14 to 16) | 358 (13 to 12) | 178 (14 to 13) |
| vernier_settle_ns | 248 | 248 | 248 |
| vernier_residual_ps | 0.35 | 0.52 | 0.27 |
| bandwidth_mhz | 9.03 | 10.78 | 8.99 |
| peaking_db | 0.02 | 0.12 | 0.40 |
| tdc_step_lsb against tdc_step_model_lsb | 5.258, 5.031 | 3.922, 3.927 | 6.078, 6.065 |
| tdc_step_bias_pct | 4.50 | -0.13 | 0.22 |
| pull_in_ns | 85,084 | 84,676 | 84,688 |
| drift_lock_losses | 12 | 15 | 13 |
| drift_hops | 12 | 16 | 6 |
| drift_saturated_cycles | 389 | 472 | 217 |
| drift_unlocked_at_end | 4 | 6 | 10 |
| drift_losses_without_hop | 0 | 0 | 7 |
| First loss (calibrated at, ratio, band, table at) | 125 C, 12, 8 to 7, -26.1 C | 125 C, 12, 7 to 6, 20.6 C | 125 C, 12, 12 to 11, 116.9 C |
| drift_bands_cpu_s, the end band decks | 305 | 153 | 158 |
| cpu_s | 607 | 422 | 474 |

Every relock lies within the 500 ns of the relock_stretch row. The pull-in takes about 17 us longer than with one neighbour counted, because its band search counts one more window of 4,096 cycles.

The TDC step at tt reads 4.5% above the model's own step, against the 3% of tdc_step_agreement. The measurement spreads by about -2 to +4.5% with the moment of the first lock, which the longer calibration moved (doc/notes/tdc_step_spread.md). The loop gains follow the measured step, so the bandwidth spreads with it (9.0 to 10.8 MHz at tt over the same starts).

The drift case loses lock at every corner, so hop_drift_lock fails at all three. Each of the 12 hops at tt and 15 of the 16 at ss were followed by a loss of lock. The steps to both neighbours are counted at calibration, but the relative fine gain a code changes by 30 to 140% over the temperature range while the band ratios hold, so a step counted in codes at one end lands several codes off at the other (doc/notes/hop_drift_fine_gain.md). At ff the fine range at 125 C no longer spans the band step of bands 0 to 4, and 7 of the 13 ff losses came with no hop.

On a copy of the bench that averaged the stop error in lock over blocks of 500 cycles, the ramp moved the mean error from its value in the holds by about 0.5 ps at tt and 0.6 ps at ss, and by about 5 ps at ff, which is one TDC LSB there (logic of commit 0fd10b9). The end band decks run beside the corner's own decks, so their CPU time, and cpu_s with it, varies with the load of the machine.

## Fault

tests/faults/fine_dac_msb_half.patch gives the top source of the fine DAC 16 of its 32 fins. The fine gain that the logic measures between codes 16 and 48 is then half the gain near most lock codes, so the loop gains double, and codes from 32 up fall by 16 LSB, so the DAC no longer rises from code 31 to 32. On a patched copy (schematic) the bench stopped at every corner, so every model row, bandwidth among them, gave no value and failed. At tt the cold start and the phase steps ran, 34 of the 37 ratio changes did not lock, and the bench stopped when the pull-in after the 1% step found no lock within 60,000 cycles. The phase steps in that log give 28.0 MHz and 1.88 dB when worked out as the bench does. At ss and ff the cold start found no lock and the bench stopped with no comparator strobe. The top source at 20, 56 and 64 fins stopped the bench in the same way at tt, ss and ff (doc/notes/model_fault_search.md), so no weight of it was found that moves the bandwidth out of its limits while the loop still locks, and the fault stays listed in signoff/pending as not caught. In the whole run of commit 4d3ea71 the patched copy stopped at every corner with no comparator strobe after the cold start.
