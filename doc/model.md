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
| TDC step | The logic's own measurement at the first lock of the vernier case | tdc_step_lsb, the step of one main phase that the logic measured (tdc_scale over 128 times the ratio), against tdc_step_model_lsb, T/8 of the locked period over the model's TDC LSB. tdc_step_bias_pct is the error with its sign and tdc_step_error_pct its magnitude. Neither is printed when the measurement clipped |
| Pull-in | The DCO moved 1% fast in lock | pull_in_ns until lock is held again. The bench fails if the loop does not lock within 60,000 cycles |

The bandwidth and peaking come from the discrete Fourier transform of the step response, taken as an impulse response after normalising to its final value. The 3 dB point is interpolated in log frequency. A change that does not lock is marked in the log, and the bench then prints relock_failures with the first failed change and no relock_ns.

## Results

From `signoff sim signoff/hanvern.toml model --corner CORNER` on this tree (schematic, with the models fitted at that corner).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band of 4.0 GHz, fine code | 3, 46.99 | 1, 22.63 | 5, 32.02 |
| Fine gain (MHz a code) | 7.93 | 6.85 | 8.82 |
| TDC LSB (ps) | 6.211 | 7.957 | 5.153 |
| Trim step (ps a code) | 0.809 | 0.870 | 0.719 |
| Divider delay (ps) | 54.2 | 80.4 | 37.6 |
| relock_ns | 654 (15 to 13) | 558 (13 to 12) | 538 (16 to 14) |
| vernier_settle_ns | 248 | 248 | 248 |
| vernier_residual_ps | 0.57 | 0.47 | 0.58 |
| bandwidth_mhz | 10.03 | 10.60 | 10.12 |
| peaking_db | 0.46 | 0.11 | 0.66 |
| tdc_step_lsb against tdc_step_model_lsb | 5.000, 5.031 | 3.945, 3.927 | 6.188, 6.065 |
| tdc_step_bias_pct | -0.63 | 0.46 | 2.02 |
| pull_in_ns | 68,296 | 68,076 | 68,088 |
| cpu_s | 373 | 391 | 390 |

Every relock lies above the 500 ns of the relock_stretch row. The TDC step reads within 2.1% of the model's own step at every corner, so the loop gains no longer carry the corner-dependent bias of doc/notes/model_tdc_step_bias.md. The ff step has the least margin. A trial of the logic bench's cold start at the three corners' LSB gave errors between -1.1 and -0.5% with 64 frames and between -1.7 and -0.2% with 128, so the measurement keeps 64 frames.

## Fault

tests/faults/fine_dac_msb_half.patch gives the top source of the fine DAC 16 of its 32 fins. The fine gain that the logic measures between codes 16 and 48 is then half the gain near most lock codes, so the loop gains double, and codes from 32 up fall by 16 LSB, so the DAC no longer rises from code 31 to 32. On a patched copy (schematic) the bench stopped at every corner, so every model row, bandwidth among them, gave no value and failed. At tt the cold start and the phase steps ran, 34 of the 37 ratio changes did not lock, and the bench stopped when the pull-in after the 1% step found no lock within 60,000 cycles. The phase steps in that log give 28.0 MHz and 1.88 dB when worked out as the bench does. At ss and ff the cold start found no lock and the bench stopped with no comparator strobe. The top source at 20, 56 and 64 fins stopped the bench in the same way at tt, ss and ff (doc/notes/model_fault_search.md), so no weight of it was found that moves the bandwidth out of its limits while the loop still locks, and the fault stays listed in signoff/pending as not caught.
