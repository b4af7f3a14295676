# Loop logic

The loop logic is synthesisable SystemVerilog in rtl/, one module a file, with hanvern_logic as its top. It runs in three clock domains: ref_clk (250 MHz), the retimed stop edge of the divider (the frequency counter) and the prescaler output at f/4 (the sigma-delta). The stop edge is the retimer output that also clocks the TDC flops, so the counter sees exactly the edges that the phase detector sees. Crossings use a Gray-coded counter with a two-flop synchroniser, and a toggle handshake that carries the band and the whole fine code to sd_clk as one word.

| Module | Function |
|---|---|
| sequencer | Start-up, calibration of every ratio, relock, loss-of-lock recovery, retimer alignment |
| band_search | Band bisection by counts, fine gain and the band steps to both neighbours from the same counts, store of every ratio |
| frequency_counter | Gray-coded counter on the stop edge, synchronised into ref_clk |
| loop_gain | Proportional and integral gains scaled by the measured fine gain and TDC LSB |
| tdc_gain | TDC LSB against one main phase step (T/8), averaged over 64 one-cycle steps about a swept lock point |
| lock_detect | Lock after 32 cycles within 2 LSB, loss after 4 saturated cycles, blanking after a restart or a hop |
| band_hop | Band step in lock with the stored step of the pair crossed as a fine offset |
| vernier | Chopped 6-step binary search of every pair, mean code, tracking with a dead band, vernier_fail |
| mode_switch | Odd gates, comparator strobes and trim reload for fallback |
| regs | Register block on ref_clk |
| loop_filter, sigma_delta, tdc_decode, reset_sync, serial_divide | Phase path, code word and dither, decoder, reset release, the shared restoring divider |

## Operation

After reset the band sits at 8, the fine code at 32, every trim at 32, the odd gates are closed and the divider is held in restart. The sub line is powered throughout. Setting the enable bit starts the calibration. For each ratio from 12 to 16 the divider is restarted and the band is bisected at fine code 32 over windows of 1,024 reference cycles, keeping the slowest band whose count still reaches the window. The fine codes 16 and 48 of that band and fine code 32 of its slower neighbour are then counted over four windows. Their counts give the fine gain, the fine code of the target and the band step in 1/16 LSB, and the nearer of the two bands is stored. Fine code 32 of the stored band's other neighbour (the faster one, or the next slower one when the slower neighbour is stored) is counted last, so the step to each neighbour of the stored band is measured. For a stored slower neighbour, the fine gain is the searched band's gain scaled by the ratio of the two bands' counts, because the relative fine gain changes by only about 1% a band. A ratio whose fine code falls outside 0 to 63 is stored as not calibrated. The search takes 4 windows of 1,024 cycles and 4 of 4,096, about 20,700 reference cycles a ratio.

The selected ratio is then loaded, the divider is restarted on a reference edge with the retimer on main phase 4, and the retimer is stepped toward the reference (two phases while the TDC is saturated, otherwise the nearest whole number of phases) before the loop closes. At the first lock after reset, the TDC step of one main phase is measured, the loop gains of every ratio are recomputed from it, and the vernier runs.

### TDC step

The step is measured in lock over 64 frames of four reference cycles. In each frame the retimer moves one main phase up for one cycle (down when it sits on phase 7), and the frame reads the stop edges before, on and after the moved one. Twice the moved reading minus the two others is the step, free of any drift of the lock point across the frame. The filter is held on the cycle that carries the moved reading, so the loop never acts on it.

A single reading of a quantised step is biased by where the lock point lies within one LSB, by up to half an LSB. The measurement therefore sweeps the lock point from code 2 to code 4 and back (12 to 14 for a step down) in half-LSB moves, one every 11 cycles, so the frames sample every place within the LSB. A step of up to 11 LSB stays inside the span. A frame with a saturated TDC code marks the measurement as failed, and the gains then keep the design value of tdc_scale. The odd gates open after the searched codes are on the trims.

The loop gains are KP_UNIT_Q8 and KI_UNIT_Q12 (37 and 9, from model/loop_gains.py for 10 MHz at unit edge gain and ratio 16) divided by the measured edge gain, which is gain32 times tdc_scale over 2^21. gain32 counts 32 fine LSB over four windows, and tdc_scale is the ratio times the summed TDC step of 64 phase steps in half LSB.

### Code word

The loop filter registers the 10-bit fine code (six integer bits and a four-bit fraction) on the reference edge, and the band with it whenever the filter is loaded. Any change of band or code flips a toggle. The sigma-delta synchronises the toggle through two flops and loads band and code as one word on the third sd_clk edge after the change, when the word has been stable for at least two sd_clk cycles. The band and fine pins come from that word, and the dither of the same edge already adds its fraction, so band, fine and dither move together. At an integer carry the DCO therefore never sees one fine LSB too many or too few. The word reaches the DAC 3 sd_clk cycles after the reference edge, which is 0.75 of a reference cycle at ratio 16 and a whole cycle at ratio 12. model/loop_gains.py includes this delay in the open loop.

The sequencer moves the band one cycle before the filter takes the matching load, except for a hop, where both happen on the same edge. In either case the band reaches the pins with its fine code.

### Relock, loss of lock and band hop

A write of a new ratio restarts the divider on the target's stored band and fine code, shifted by the drift of the active ratio (its present code, referred to its stored band by the stored steps, minus its stored code). A shifted code beyond 55 or below 8 moves one band by the target's step in that direction. Loss of lock (4 saturated cycles when locked) and a pull-in that stays saturated for 128 cycles or does not lock within 1,023 cycles both start a new band search of the active ratio on the running divider.

In lock, a fine code at 58 or above moves to the next faster band and one below 6 to the next slower band. The filter is loaded with the landing code on the same edge as the band. The landing code is the code moved by the step of the pair of bands that the hop crosses, bent for the fine gain's scaling with the band: with x the code from mid-scale, S the step and g the relative fine gain per code (gain32 over 2^17), a hop to the faster band lands at x - S - g(x - S)S, and one to the slower band at x + S + g(x + S)S, for a step counted in codes of the band left. A hop from the stored band takes the step measured toward the band it moves to. A hop back to the stored band crosses a measured pair from its far side, with the step in codes of the band reached, and lands at x -+ S -+ gxS. A pair beyond the two measured ones takes the stored step of the same direction, which is the step of its neighbouring pair. The band ratio of the ring falls from about 7.4% to 3.9% across the sixteen bands (band table of the model bench at tt in the whole run of commit 4d3ea71, schematic), so adjacent steps differ by up to about 10%, and a hop across an unmeasured pair can land about 2 codes off. In the model bench's drift case (doc/model.md) the band table moves between -40 and 125 C after calibration, which brings at most one hop each way from the stored band. Those hops still lose lock, 12, 15 and 13 times at tt, ss and ff (model bench on commit 67ec540), because the fine gain a code changes by 30 to 140% over that range while the steps are counted in codes at calibration (doc/notes/hop_drift_fine_gain.md).

A hop is made only if its landing code lies at least 8 codes inside the opposite threshold, and 64 cycles must pass between hops. The widest step, 42.1 codes from band 2 to band 1 at ss (hop_kick bench in the whole run of commit 4d3ea71, schematic), needs the thresholds 6 codes from either end to keep that margin. A hop blanks loss of lock for 32 cycles and keeps the lock flag.

### Vernier and fallback

Each pair is searched in 6 steps with the chopper off and again with it on, 5 reference cycles a step, and the mean of the two codes is kept. vernier_fail is set when either search or the mean ends within 2 codes of a rail, which also catches a stuck comparator (its two searches rail in opposite directions). Tracking then takes one decision every 9 cycles with the chopper swapped at each, and moves a code after a net score of 4. An early pair raises its code. With CALIBRATE at 0 the vernier skips the search and tracks from TRIM, which the transistor sense bench (benches/comparator_sense.py) uses to start at codes 16 and 48.

The comparators strobe on the ring, asynchronously to ref_clk, so each bit passes a two-flop synchroniser on ref_clk (cmp_meta, cmp_sync) and every decision reads the second flop. A decision therefore sees the comparator as sampled two reference edges before it. The trims follow the code one cycle after a decision (mode_switch), so the comparator has 2 cycles after the trim moves in a search step and 6 in tracking, and one cycle more after a chopper change.

Fallback closes the odd gates and stops the comparator strobes. The gate cells switch only while their own phase is low, so the logic only changes the gate bits. Leaving fallback puts the vernier's codes back on the trims, waits 5 cycles and then opens the gates and restarts tracking.

### Calibration that cannot succeed

When the selected ratio has no calibrated codes, the band is parked at 8 and the fine code at 32, the trims stay at mid-scale, the odd gates stay closed, cal_fail is set and the loop stays open. A write of a calibrated ratio leaves this state.

### Preset mode

With CALIBRATE at 0 (the default of hanvern_cosim) the codes come from the parameters BAND, FINE, FRAC, TRIM, RSEL, RATIO, FALLBACK, CHOP, KP_Q8 and KI_Q12, and restart follows the reset pin. The transistor benches run the logic this way. Band and fine are held at their presets through reset without a clock edge and then follow the code word on sd_clk, as in the calibrating build. The d_cosim vectors are unchanged: the stop input and the register port are tied off in hanvern_cosim, so the calibrating sequence has not run on transistors.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | Reference, 250 MHz |
| sd_clk | in | Prescaler output, f/4 |
| stop | in | Retimed divider edge, the TDC stop |
| reset_n | in | Asynchronous reset, released on each clock |
| tdc[15:0] | in | TDC thermometer code |
| cmp[3:0] | in | Pair comparators, set with chop low when the replica edge is early and with chop high when it is late, asynchronous to ref_clk |
| reg_addr[3:0], reg_wdata[7:0], reg_write | in | Register write on ref_clk |
| reg_rdata[7:0] | out | Register read data, combinational from reg_addr |
| locked | out | Lock indicator |
| band[3:0], fine[5:0], dither | out | Oscillator codes |
| trim[23:0] | out | Pair s at trim[6s+5:6s] |
| gate_odd[7:0] | out | Odd phase gates, set to open |
| chop, cmp_en | out | Chopper and comparator strobe enable |
| rsel[7:0] | out | Retimer phase, one-hot, changed on the falling reference edge |
| ratio[4:0], restart | out | Divider ratio and synchronous restart |

## Registers

| Address | Access | Contents |
|---|---|---|
| 0 | read, write | Ratio, 12 to 16 (reset 16) |
| 1 | read, write | Bit 0 enable, bit 1 fallback |
| 2 | read, write one to clear bit 3 | Bit 0 locked, 1 cal_fail, 2 vernier_fail, 3 write refused, 4 vernier searched, 5 TDC step measured |
| 3 | read, write | Bits 2:0 ratio slot (ratio minus 12, at most 4), bits 5:4 pair |
| 4 | read | Slot: bit 7 calibrated, bits 3:0 band |
| 5 | read | Slot: fine code in 1/4 LSB |
| 6 | read | Slot: band step to the slower neighbour in 1/4 LSB |
| 7 | read | Slot: gain32 divided by 4 |
| 8, 9 | read | Slot: proportional and integral gain, held at 255 |
| 10 | read | Pair: trim code |
| 11 | read | tdc_scale divided by 64 |
| 12 | read | Slot: band step to the faster neighbour in 1/4 LSB |

A write of a ratio outside 12 to 16, a select beyond slot 4, a control value with unused bits set, or any write to addresses 4 to 15 is refused. It sets bit 3 of the status and changes nothing else.

## Logic bench

benches/logic.py builds benches/logic/logic_bench.sv with the logic and the real-number models of model/ in Verilator, runs its cases, then runs the Icarus reset test (benches/logic/reset_test.sv), which counts every output bit of a calibrating and a preset instance that is unknown at any point of the 400 cycles after reset. The models assert unknown codes, an oscillator outside 0.5 to 12 GHz, a ratio change outside restart, a retimer select that is not one-hot, and a stop edge more than a reference period from the reference.

| Model | Values |
|---|---|
| Oscillator | 5.2 GHz at band 0 and fine 32, 7% a band, 0.19% a fine LSB, fine path through a 200 ps pole, band at once. In band_hop_uneven the band ratio falls by 0.15% a band |
| Divider | Restart sampled on the oscillator edge, ratio taken at each output edge, prescaler f/4 |
| Retimer | Stop delayed by the selected phase times T/8 |
| TDC | 6 ps LSB, 16 flops, a stop in the later half of the reference cycle reads zero |
| Sub line | Pair offsets 3.0, -2.0, 5.5 and -4.5 ps, 0.44 ps a trim code, comparator offsets 1.5, -2.0, 0.8 and -1.2 ps |

The cases, each from reset, and their results from `signoff sim signoff/hanvern.toml logic --corner tt` (model, no corner):

| Case | Checks | Result |
|---|---|---|
| cold_start_16 | Lock with gates open, frequency within 0.01%, TDC levels 4 to 11, every pair within 1 ps, every ratio calibrated, TDC scale within 5% of 166 and the measured TDC step within 3% of the model's | pass, 105,328 cycles to open gates, TDC step 0.10% low |
| cold_start_12 | As cold_start_16 at ratio 12 | pass, TDC step 0.01% high |
| ratio_change | 0.4% drift, then 16 to 13 and back, each relock within 250 cycles (1 us) | pass, 78 cycles |
| ratio_change_drift | 7% slower over 120 us with hops, then 16 to 12 from the shifted codes within 250 cycles | pass, 90 cycles, band 7 loaded |
| loss_of_lock | 5% frequency step: lock lost within 100 cycles, new band, relock | pass, 21,162 cycles |
| band_hop | 8% slower over 160 us: a hop to a faster band with no loss of lock and no saturated TDC code in lock | pass, band 4 to 3 |
| band_hop_uneven | With the tapered bands, 8% slower over 160 us, then 6% faster than at the start over 280 us and back over 120 us: hops to both neighbours of the stored band and back from each, no loss of lock, TDC levels 3 to 13 in lock | pass, band 4 to 3, 4 and 5 and back, TDC levels 6 to 9 |
| cal_fail | Oscillator at half frequency: cal_fail, codes parked, gates closed, loop open | pass |
| vernier_fail | Comparator of pair 2 stuck high: vernier_fail, the other pairs trimmed | pass |
| refused_write | Ratios 17 and 11, address 14 and a stored-code address refused and flagged, nothing stored lost, still locked | pass |
| fallback | Gates closed and strobes stopped within 4 cycles, lock held, trims held, gates reopened only after the reload wait | pass |
| integer_carry | A 0.8% drift and back in lock. At every integer carry or borrow of the code, the sum of fine and dither over the next four sd_clk edges lies within one LSB of four times the codes before and after | pass, 26 carries up and 26 down |
| vernier_track | In tracking after a cold start, the pair offsets step to balance codes of 40.5, 24.5, 36.5 and 27.5 with comparator offsets of 0.15, -0.1, 0.05 and -0.15 ps. Every trim must reach the two codes either side of its balance within 45 cycles a code of distance plus 45, and stay there for 360 cycles | pass, 434 to 614 cycles for 13 to 17 codes (36.1 cycles a code) |

The bench printed failures = 0, cases = 13 and unknown_outputs = 0, with 18.4 s of simulation CPU and 27.2 s to build (`signoff sim signoff/hanvern.toml logic` on commit 67ec540). On a copy of the tree with TRACK at 15 (a decision every 16 cycles), vernier_track failed 5 checks and every other case passed. With the fine code split as it was before the code word (code[9:4] on the reference edge, the fraction through the toggle), the integer_carry case flagged all 74 carries on a copy of the tree. With the logic of commit 0fd10b9, which used one band step for hops both ways, band_hop_uneven reached TDC levels 0 to 15 and failed. The logic fault (tests/faults/hop_band_early.patch) moves the band of a hop one cycle before its fine offset. On a patched copy of commit 67ec540 the bench printed failures = 6: band_hop lost lock with 36 saturated TDC codes, and band_hop_uneven failed its level check. tests/faults/fine_pins_early.patch gave failures = 3 (band_hop, band_hop_uneven and integer_carry).

These figures hold for the logic around the stated model values above. The specification's relock, vernier, bandwidth and peaking rows come from the model bench (doc/model.md), which fits the models to block runs at each corner.

## Comparator synchroniser check

A zero-delay, two-state bench cannot show a comparator bit that reaches a register without its synchroniser, so this check is made on the synthesised netlist. tests/test_cmp_synchroniser.py synthesises hanvern_logic from rtl/ as the rtl target does (read_slang, then synth with -flatten) and writes it as JSON. benches/cmp_synchroniser.py then requires each bit of cmp to drive the data pin of exactly one flop and no other cell or port, and that flop to drive the data pin of exactly one more flop, both clocked by ref_clk. The test runs with the other pytest cases (`make test`), and `build/venv/bin/python benches/cmp_synchroniser.py` checks the tree on its own and prints cmp_faults.

The test also requires the checker to reject these netlists:

| Case | Fault | Checker result |
|---|---|---|
| tests/cases/synchroniser/score_reads_cmp0.patch, applied to a copy of rtl/ | The tracking score of pair 0 reads cmp[0] beside the synchroniser | cmp[0] drives an XOR gate and cmp_meta[0] |
| tests/cases/synchroniser/single_flop.sv | Decisions read the first flop | Every first flop drives logic |
| The netlist of rtl/ with ref_clk taken as sd_clk | Synchroniser on another clock | Every bit is not on ref_clk |
| A missing file, truncated JSON, another top, no cmp port, a 3-bit cmp, cells without connections, a synthesis that fails | No netlist to judge | NetlistError |

The flow's constraint that declares cmp asynchronous is not written yet.
