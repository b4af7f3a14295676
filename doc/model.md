# Model bench

The model bench holds the loop's behaviour to the circuits at each corner. benches/model.py first measures the blocks in short transistor decks through the corner header and netlist that signoff supplies, then writes the measured values into a SystemVerilog package, builds the real-number models of model/ with the loop logic of rtl/ in Verilator, and runs the loop cases. Nothing is carried from one corner or bench to another, and every value of the package comes from the runs of that corner.

## Block measurements

| Deck | Circuit | Codes | Result |
|---|---|---|---|
| bands | Ring with the sub line, code drivers and the converter loads of every node | Every band at fine 0, then every band at fine 63, 1.5 ns a band, frequency over the last 1.1 ns | Band table, and the band of 4.0 GHz |
| trim_fine | As bands, on the band of 4.0 GHz | Trims 0, 32 and 63 at the fine code of 4.0 GHz, then fine 0, 16, 31, 32, 48 and 63, 3 ns a fine code | Trim step and untrimmed error of each pair, fine-code shape |
| tdc | Reference buffer and TDC, stop clocking late in each cycle | | LSB from the first tap to the last, three edges |
| divider | Divider at ratio 16 from a 4.0 GHz clock, after a restart | | Clock-to-output delay, count checked |

The band of 4.0 GHz is the band whose fine code for 4.0 GHz lies at least 8 codes inside either end, the nearest to mid-scale if several do. If no band does, the bench stops with the span of the table.

## Model

| Model | Equation or behaviour |
|---|---|
| dco_model | f = scale (low[band] + (high[band] - low[band]) (shape(fine) + dither x shape(31)/31)), shape interpolated between the six measured codes |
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
| Pull-in | The DCO moved 1% fast in lock | pull_in_ns until lock is held again. The bench fails if the loop does not lock within 60,000 cycles |

The bandwidth and peaking come from the discrete Fourier transform of the step response, taken as an impulse response after normalising to its final value. The 3 dB point is interpolated in log frequency. A change that does not lock is marked in the log, and the bench then prints relock_failures with the first failed change and no relock_ns.

## Results

From `signoff sim signoff/hanvern.toml model --corner CORNER` on this tree (schematic, with the models fitted at that corner).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band of 4.0 GHz, fine code | 3, 36.9 | 2, 20.7 | 8, 43.1 |
| Fine gain (MHz a code) | 7.61 | 6.46 | 8.09 |
| TDC LSB (ps) | 6.21 | 7.96 | 5.15 |
| Trim step (ps a code) | 0.102 | 0.103 | 0.112 |
| Divider delay (ps) | 52.9 | 78.6 | 36.8 |
| relock_ns | 2406 | 522 | 546 |
| vernier_settle_ns | none, vernier_fail | none, vernier_fail | none, vernier_fail |
| vernier_residual_ps | 10.0 | 5.8 | 11.5 |
| bandwidth_mhz | 8.88 | 14.68 | 7.82 |
| peaking_db | 0.07 | 0.98 | 0.29 |
| pull_in_ns | 68,272 | 68,076 | 68,072 |
| cpu_s | 242 | 191 | 248 |

The vernier rails at every corner, because 63 trim codes span about 6.5 ps against pair offsets of up to 15 ps (doc/notes/model_vernier_trim_range.md). The bandwidth at ss is above 13 MHz because the logic's TDC step measurement reads low there and high at tt (doc/notes/model_tdc_step_bias.md). The tt relock is set by the limit cycle after the change from 15 to 13 (doc/notes/model_relock_limit_cycle.md).

## Fault

tests/faults/fine_dac_msb_half.patch gives the top source of the fine DAC half its fins. The fine gain that the logic measures between codes 16 and 48 is then half the gain near the lock code, so the loop gains double. On a patched copy at tt (schematic) the bench printed bandwidth_mhz = 19.7, which fails the bandwidth row, and peaking_db = 0.65. 33 of the 40 ratio changes did not lock, so no relock_ns was printed.
