# Open rows

Each row of the specification or of the project's configuration that is not met is listed here with its best figure and the attempts made on it, in order. Every attempt names the run that gave its figures, and all figures are from the schematic unless a line says otherwise. signoff/pending carries the same rows with their present figures. A row met since keeps its entry here, headed as met, with the attempt that met it.

## phase_step_agreement at ff (at most 20%)

In the tree: 66.93% at ff, with 10.82% at tt and 18.72% at ss (whole run of commit 363ef2f, schematic, switched-capacitor fine DAC reference). With the former reference the ff figure was 18.03% with the codes held 7 ns and 66.1% with them held 11.5 ns (doc/notes/loop_hold_and_timing.md), although the ring is within 30 ppm of its end frequency from 5 ns at ff, so the figure crosses the limit with a setting that should not move it and agreement at ff is not shown. The ff loop drifted -0.73 ps a reference cycle in its held cycles. No attempt has been made on the ff figure with the present reference.

## hop_drift_lock (at most 0 losses of lock)

In the tree: 12, 15 and 13 losses at tt, ss and ff (model bench on commit 67ec540, models fitted at each corner). The drift case calibrates every ratio at one end of -40 to 125 C, locks each ratio and moves the band table to the other end and back (doc/model.md).

1. As first built, band_search counted one step a ratio, toward the slower neighbour, and band_hop used it for hops both ways: 17, 18 and 20 losses (model bench on commit ece68c6). Every hop at tt was followed by a loss, 18 of 21 at ss.
2. band_search counts the step to each neighbour of the stored band, band_hop takes the step of the pair it crosses, and the hop thresholds move to 6 and 58 to keep 8 codes of hysteresis with the larger step (commit 67ec540): 12, 15 and 13 losses. Each of the 12 hops at tt and 15 of the 16 at ss were still followed by a loss, because the relative fine gain a code changes by 36, 30 and 140% from 125 to -40 C at tt, ss and ff while the band ratios change by at most 7% (doc/notes/hop_drift_fine_gain.md). At ff 125 C bands 0 to 4 leave gaps, and 7 of the 13 losses came with no hop.
3. Not in the tree: on a copy of commit 67ec540 whose band_hop scaled both steps and its bend by the fine gain of the present band at calibration over that at the present temperature, read from the bench's own tables (a perfect measurement of the fine gain in lock), the tt drift case still lost lock 7 times (own run of the Verilator part on the tt package of the run above). Two cycles after each first hop of a case, with the loop acting, the DCO ran 0.06 to 0.36% fast. Likely causes are the band ratios themselves, which move by up to 4% of a step at tt, and the steps taken at mid code while the hops start at codes 6 and 58; their parts were not separated.

4. Not in the tree: on a copy of commit 67ec540 whose band_hop took its landing codes from the bench, worked out each cycle from the present band table and fine shape so that the DCO keeps its frequency across the hop, the tt drift case lost lock 0 times, with no saturated TDC code in lock. With those landing codes moved by one code up or down it lost lock 5 and 4 times, with 22 to 38 saturated cycles in most cases (own runs of the Verilator part on the tt package of the run above). So the loop takes up less than one code (about 8 ps a reference cycle at the stop edge) of landing error after a hop.

A measurement of the fine gain in lock against the retimer's phase step would take the landing to about what attempt 3 shows, which is not enough, since the loop takes up less than one code. The next attempt needs the landing well within a code at the temperature of the hop: the step scaled by the fine gain measured in lock, and then a trim of the landing code from the phase slope that the TDC shows in the cycles after the hop, or a loop that takes up more after a hop (a frequency-aided pull within the blanking). The row stays listed in signoff/pending.

## tdc_step_agreement at tt (at most 3%)

In the tree: 4.50% at tt, 0.13% at ss and 0.22% at ff (model bench on commit 67ec540). The logic's TDC step measurement spreads by about -2 to +4.5% with the moment of the first lock, with this logic and with that of commit 0fd10b9, which gave 0.93% in the bench and 3.73% with its reset released two cycles later (doc/notes/tdc_step_spread.md). 128 frames in place of 64 gave 4.03% at tt (own run of the Verilator part on the same package). The row was met before by where the first lock happened to fall. The fix is a finer sweep of the lock point, not yet built.

## The crossing rows, met: crossing_ss_cold_high, crossing_tt_cold_high and crossing_ff_rc_high_high (at least 4.0 GHz), crossing_ff_hot_low, crossing_ff_hot_rc_low_low and crossing_ss_rc_low_low (at most 3.0 GHz)

In the tree: attempt 5 meets all six rows (figures below). Before it, band 0 at fine 63 gave 2.817 GHz at ss_cold, 3.931 GHz at tt_cold and 3.146 GHz at ff_rc_high, and band 15 at fine 0 gave 4.109 GHz at ff_hot, 4.175 GHz at ff_hot_rc_low and 3.465 GHz at ss_rc_low (`signoff sim signoff/hanvern.toml crossing --corner tt`, own run on commit a9accb1, schematic). Attempts 1 to 3 were made on the first two rows; the other four came with the crossing bench's new conditions and share their cause, and attempts 4 and 5 cover all six.

1. The divider reference of the fine DAC, as in the tree before: 0.749 and 5.363 GHz at ss_cold and ff_hot (crossing bench, sign-off run of commit 75bed78).
2. The vdd-independent reference of pushing attempt 3: 2.807 and 4.118 GHz (crossing bench). Its current rises with temperature and falls with the resistor scale, so it falls from ff hot to ss cold, against what the range needs.
3. The same reference with its sources on a copy of vref and the faster replica bias (doc/notes/dac_reference.md): 2.802 and 4.109 GHz (crossing bench, own run). This was the reference in the tree until attempt 5. A stronger replica amplifier on top of it stopped the crossing bench's operating point at ss cold.

Analysis (doc/notes/dac_reference_law.md): the ring's frequency goes as I/(cscale*Vsw) within about 14% over TT, SS and FF, 0.665 to 0.735 V, -40 to 125 C and passives at 0.8 to 1.2, where Vsw is the source-gate voltage of the replica bias diode at the DAC current. Applied to ring runs with an ideal current in place of the DAC at 21 conditions, the present law (T/rscale) misses by 28% at both ends, a current set by a resistor across a swing replica by 7 to 10%, a capacitor switched across a fixed voltage covers every condition by 6 to 12%, and a capacitor switched at the reference across a swing replica by 21%. The earlier analysis, that no current set by a resistor or by thresholds serves both crossings and that a wider band range costs the hop hysteresis, stands. The fix is the switched-capacitor reference of finding R16 with the swing taken in.

4. The fine DAC's current set by two capacitors switched at the reference across a replica of the Nmirror diode, with presets of its slow nodes in every deck (doc/notes/dac_reference_law.md, merged line of commit abe3811): the crossing bench met all six rows, with 4.666, 4.946 and 5.363 GHz at ss_cold, tt_cold and ff_rc_high and 2.305, 2.572 and 2.058 GHz at ff_hot, ff_hot_rc_low and ss_rc_low (own run with the cell of commit 1fb050a, schematic). It is not in the tree: in a whole run of the merged tree the model bench stopped at every corner because its band table read the reference far from its settled current after the uic power-up, and the ff oscillator table stalled on a reference clock edge at its smallest step. The power-up of the cell within the benches' first nanoseconds was the open part.
5. The cell of attempt 4 with three changes (doc/notes/dac_reference_power_up.md). The gates of its swing replica and sink (quiet_gate) and of its rep branch (rep_gate) sit on diode branches of their own in place of 20 kohm filters from source_gate and bias, whose capacitors started at zero under uic and pulled the ring far off for several of their 4 to 8 ns time constants (on the ring deck at tt, 7.99 GHz over 1 to 2 ns against 4.48 GHz from an operating point, and 4.480 to 4.483 GHz from 2 ns on with the diode branches; own runs, schematic). The sink draws from hold all the time, since steered into hold for the high phase only its current went as 1/duty and the loop bench's ring drifted 2.6 to 3.9 ps a reference cycle away from the presets, and the DAC takes its clock on a core port of its own, which the benches keep running while they hold the TDC's reference. The presets of hold, smooth and tune come from a table of runs of the reference alone at every bench condition (benches/dac_presets.py), and ideal switches hold them there through each deck's power-up, since the supply ramp kicked tune enough to stop the loop bench at every corner in the whole run of commit 7909a97. The decks' clock has 40 ps edges, since with 15 ps the ff oscillator table stalled at a falling edge. It met all six rows: band 0 at fine 63 gives 4.584, 4.906 and 5.125 GHz at ss_cold, tt_cold and ff_rc_high, and band 15 at fine 0 gives 2.269, 2.544 and 2.024 GHz at ff_hot, ff_hot_rc_low and ss_rc_low (whole run of commit 363ef2f, schematic).

## hop_kick (at most 10 ps)

In the tree: 18.21, 19.65 and 16.40 ps at tt, ss and ff, each on the hop up (`signoff sim signoff/hanvern.toml hop_kick` on commit 67ec540). Before it, with one step for both hops: 40.4, 44.1 and 31.9 ps (whole run of commit 363ef2f, with the switched-capacitor fine DAC reference) and 40.2, 24.0 and 24.1 ps with the vdd-independent fine DAC and the faster replica bias (`signoff sim signoff/hanvern.toml hop_kick` at each corner, own runs).

1. As built, the band and fine codes change at one edge: 53.3, 56.3 and 21.3 ps with the divider-referenced DAC (sign-off run of commit 75bed78), and the figures above with the present DAC (doc/notes/hop_kick.md).
2. Landing code of the hop up 4 codes lower, as a band step measured toward the faster neighbour would give (copy of the bench at tt): 23.4 ps.
3. Landing code corrected and the band bits delayed 200 ps behind the fine bits (copy at tt): 9.3 ps. At ss the hop up with the band bits 800 ps late gave 2.0 ps with a 12.8 ps peak near 1 ns. A fixed delay cannot serve every corner, since the fine path lags about 0.3 ns at tt and 0.8 ns at ss.
4. band_search counts the step to each neighbour and band_hop takes the step toward the band it moves to, with the hops from codes 58 and 5 (commit 67ec540): 18.21, 19.65 and 16.40 ps, the hops down 7.63, 12.28 and 4.69 ps. The hysteresis is 16.88, 11.06 and 18.69 codes. With the hops from 56 and 7 the same steps gave 16.66, 18.04 and 15.27 ps but only 7.19 codes of hysteresis at ss, where the step from band 2 to band 1 is 42.1 codes (own runs).

With the faster replica bias the fine step settles within about 0.7 ns at every corner, and 5 to 13 ps arise in the first 250 to 400 ps after a hop. With the landing step toward the band moved to (attempt 4) the rest is the trailing fine path and a landing on a whole code, up to half a code off (0.09, -0.08 and 0.12% at the end of the period of the hop up at tt, ss and ff). The remaining repair is a band delay that tracks the fine path, or a fine path as fast as the band switch (design review R17). It is not built, and the row waits until the whole specification is built.

## freq_step_agreement (at most 20%)

The fstep bench is out of the sign-off run for the run budget: it repeats the loop bench's settling runs before its own cycles, and took 71.3, 40.8 and 104.0 CPU minutes at tt, ss and ff in the sign-off run of commit 6279665 against the 23 of its line. It stands in signoff/outside.toml and runs with `signoff sim signoff/outside.toml fstep --corner ss`. It runs the two-run form: it settles as the loop bench does, then starts ten transistor cycles in phase with the fine code moved by 0.2% of frequency (1.4375 codes at ss) and compares them with the model over the same cycles, started at the transistors' own frequency.

1. The bench as built: 21.5% at ss (own run and the sign-off run of commit 6279665). The transistors moved by about half the model's step, as the offset crossed the short carry into bit 4 (doc/notes/fine_dac_carry_step.md). At tt the first stop edge read TDC count 5 instead of 8, because the flops decide sooner at tt than the 20 ps the aim allows for, and the oscillator, 0.2% fast, pulled the edge 11 ps earlier each cycle, so the TDC saturated in the third cycle and the bench gave no value (sign-off run).

Only one attempt is recorded. The next are an offset of the opposite sign, which moves the edge toward the longer side of the TDC from where the aim lands, an aim taken from the flop decision time measured at the corner, and a preset fitted between two held runs of the loop deck on the whole codes either side of it.

## relock_stretch (at most 500 ns, stretch)

The model bench gives relock 654, 558 and 538 ns at tt, ss and ff with the gains in rtl/hanvern_logic.sv (KP_UNIT_Q8 37, KI_UNIT_Q12 9), from the sign-off run of commit 46b9836. The row is a stretch goal and gates nothing. Three other gain pairs were run on copies of commit 15c5194 (signoff sim of the model bench, model fitted to the schematic).

| KP_UNIT_Q8, KI_UNIT_Q12 | relock (ns) tt, ss, ff | bandwidth (MHz) tt, ss, ff | peaking (dB) tt, ss, ff |
|---|---|---|---|
| 37, 9 (in the tree) | 654, 558, 538 | 10.03, 10.60, 10.12 | 0.46, 0.11, 0.66 |
| 37, 14 | 554, 358, 362 | 8.93, 12.33, 10.76 | 0.77, 0.86, 1.18 |
| 46, 11 | 542, 522, 446 | 13.34, 14.99, 13.12 | 0.47, 0.10, 0.12 |
| 30, 9 | 934, 514, 434 | 7.49, 7.66, 7.15 | 0.28, 0.28, 1.31 |

No pair meets 500 ns at tt, and the pair 46, 11 also misses bandwidth at every corner. The slowest tt change ends at ratio 13 with every pair (16 to 13 or 15 to 13), where the locked loop keeps the stop error near 4 ps rms against about 1 ps at ratios 14 to 16 (doc/notes/model_relock_limit_cycle.md), so the tt figure is set by the excursions of that limit cycle past 10 ps rather than by the approach to lock. The pair 37, 14 meets the stretch goal at ss and ff and keeps bandwidth and peaking within their limits, but it changes every transistor loop figure and was not run on the loop bench, so the tree keeps 37, 9. The next attempt is the dither at ratio 13: the limit cycle there, not the gains.

## spacing_trimmed (at most 5 ps) and spacing_fallback (at most 4 ps)

In the tree: 13.41, 13.21 and 26.77 ps trimmed and 5.61, 4.75 and 8.13 ps in fallback at tt, ss and ff (spacing bench, sign-off run of commit 036e11e, doc/spacing.md), on the ring and path cells of commit 7dc4541 and the sub line with the segmented trim bank. The run of commit e4c8af3 with the binary bank gave 12.32, 13.07 and 25.63 ps and 5.62, 4.76 and 8.12 ps. The split by source at tt on the present cells (doc/spacing_sources.md) puts the trimmed error on the sub and replica cells (2.91 ps sigma) and the ring (2.35 ps sigma), and the fallback error on the ring (1.85 ps sigma against 1.0) and the phase paths (1.60 ps sigma against 0.5). At ff four trim codes lie within 2 of a rail, because the segmented bank balances about 5 codes lower and its fixed loads were not moved back to mid-scale.

Attempts on the ring stage for the fallback row, each at tt with the ring group drawn over seeds 1 to 8 (doc/notes/ring_stage_mismatch.md, schematic, own runs):

| Ring stage | Fallback worst (ps) | Fallback sigma (ps) | Other rows |
|---|---|---|---|
| Cells of commit f4ed92a | 7.94 | 2.46 | |
| Controls on 1200 ohm, tail 60 fins on 200 ohm | 3.92 | 1.48 | not run |
| Controls on 1200 ohm, tail 84 fins on 400 ohm, pair 78 fins | 3.66 | 1.29 | fine span 8.9% and band overlap -10.8% at tt, -156.6% at ss |
| As above with 36-fin diodes | 4.12 | 1.51 | not run |
| Controls on 600 ohm, tail 84 fins on 200 ohm, pair 78 fins | 5.54 | 1.82 | band overlap 4.68% at ss (limit 10) |

No stage is in the tree. The fine code tunes the ring through the same tail current and control devices that the degeneration makes stiff, so each step toward the ring line shrank the fine span. Even a ring at its line would leave the fallback row to the phase paths, whose group alone gave a worst of 3.66 ps.

Attempts on the sub cell for the trimmed row (doc/notes/sub_cell_input_edge.md), at tt over seeds 1 to 4 with the ring and sub groups drawn together (schematic, own runs):

| Sub cell | Trimmed worst (ps) | Trimmed half (ps) | Complement half (ps) | Sigma (ps) |
|---|---|---|---|---|
| DC-coupled, commit f4ed92a | 9.48 | 5.62 | 9.48 | 3.54 |
| First pair AC-coupled, gates at the input common mode | 6.73 | 6.73 | 6.42 | 3.13 |
| First pair AC-coupled, gates biased from the second stage | 7.30 | 7.30 | 6.77 | 2.85 |
| Both stages AC-coupled, each biased from its own output | 6.37 | 6.08 | 6.37 | 2.72 |

The last cell with every group drawn over 8 seeds gave 9.77 ps trimmed (complement half 9.77, trimmed half 7.31) and 5.61 ps in fallback at tt. It is not in the tree. Merged with the converter of doc/notes/path_mismatch_ring_edges.md and the segmented trim bank, the loop bench at tt gave a lock spread of 8.73 ps and a start error of 10.5 ps (2.24 and 37.5 ps before). Run apart on commit 4b30f47, the sub cell alone gave a start error of 5.73 ps, a lock spread of 7.27 ps and phase_step_agreement 24.4% at tt, with a preset drift of 5.13 ps a reference cycle, which loses three met rows; its slowly settling gate bias is the likely cause (doc/notes/sub_cell_input_edge.md).

Attempt on the phase paths for both rows: the converter with capacitive-feedback preamplifiers (doc/notes/path_mismatch_ring_edges.md), with the segmented trim bank, every group drawn over 8 seeds (own runs on commit 4b30f47, schematic):

| Corner | Trimmed worst (ps) | Fallback worst (ps) | Loop |
|---|---|---|---|
| tt | 9.697 | 5.549 | met, lock spread 3.789 ps, start error 38.91 ps |
| ss | 9.237 | 4.361 | met but phase_step_agreement (23.5%, missed without it too) |
| ff | not run to its end | not run to its end | stopped: the timing run reported a time step too small at its end time after a stall at 3 ps |

It is not in the tree, because the ff loop bench gives no figure with it. Both rows stay open with the analysis of doc/spacing_sources.md: on the cells in the tree the ring leaves 2.35 ps sigma trimmed and 1.85 ps in fallback, the sub and replica cells 2.91 ps trimmed and the phase paths 1.49 and 1.60 ps, each against a budget line of 1.0 or 0.5 ps. Neither row can be met while the ring's line is missed, and each ring attempt that came near its line cost the fine span or the band overlap. The next steps are a ring stage whose fine tuning does not pass through the degenerated devices, a sub cell bias that settles within the loop bench's held runs, and the cause of the ff stall with the converter.

## trim_step_ratio (at most 2)

Met in the tree: 1.039, 1.045 and 1.059 at tt, ss and ff with the segmented trim bank (sub_line bench, sign-off run of commit 036e11e, schematic, doc/notes/trim_step_at_carry.md), where the binary bank gave 2.751, 2.785 and 2.932 in the sign-off run of commit e4c8af3. What the bank moved elsewhere is listed in that note.

