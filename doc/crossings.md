# Crossings

The crossings put one process corner at the supply and temperature of another, with the resistors and capacitors of the cells scaled away from the transistors (rscale and cscale in the header). Signoff runs only tt, ss and ff, so the block benches are run at the crossings outside CI and their results are kept here.

| Crossing | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold | SS | 0.665 | -40 | 1.2 |
| ff_hot | FF | 0.665 | 125 | 0.8 |
| ss_rc_low | SS | 0.665 | 125 | 0.8 |
| ff_rc_high | FF | 0.735 | -40 | 1.2 |
| tt_cold | TT | 0.665 | -40 | 1.0 |
| ff_hot_rc_low | FF | 0.735 | 125 | 0.8 |

The last two are not crossings of the corner table. They are the two conditions of the supply, temperature and passive ranges where typical silicon runs slowest and fast silicon fastest, and the crossing bench holds the DCO's band extremes there too.

## Running a bench

`benches/at_crossing.sh BENCH CROSSING` runs one command bench of signoff/hanvern.toml at one crossing, in build/crossings/BENCH/CROSSING. The header comes from benches/header.sh with the seed and option line that signoff adds, and cells.spice joins analog/CELL.sp over the bench's cell list, as signoff does apart from comments. The script sets the SIGNOFF_ variables that Corner.from_environment reads and runs the bench's command. It prints the bench's figures and then run_cpu_s, the user and system time of the whole command. A bench that fails prints its message, and the script exits non-zero.

## Results

Every figure is from the schematic. The first four sub_line rows use the segmented trim bank of commit 3197560 with the 2 ns window of commit 0a31ddf, run on commit 4b30f47 (own runs). The other sub_line rows and the pushing and model runs use the cells of commit 89ca313, with the two-stage sub cell, the vdd-independent fine DAC and the faster replica bias. The divider and divider_fast benches use only div23, which that commit left unchanged, so their runs below still stand. The CPU column gives the bench's own cpu_s where it printed one and the script's run_cpu_s where the bench failed.

| Bench | Crossing | Figures | CPU (s) | Run |
|---|---|---|---|---|
| sub_line, with the segmented trim bank (cells of commit 4b30f47, window 1 to 3 ns) | ss_cold | failed at the initial operating point on band 15 ("Transient op failed, timestep too small"), as with the binary bank | 187 | `benches/at_crossing.sh sub_line ss_cold` |
| sub_line, as above | ff_hot | trim_span_pct 12.935 (band 15 at 4.36 GHz), sub_delay_balanced_ps 0.362, trim_step_ratio 1.039 (largest step 0.387 ps into code 25), sub-line current 5.89 mA | 224 | `benches/at_crossing.sh sub_line ff_hot` |
| sub_line, as above | ss_rc_low | trim_span_pct 12.858 (band 15), sub_delay_balanced_ps 1.222, trim_step_ratio 1.040 (largest step 0.453 ps into code 25), sub-line current 6.00 mA | 224 | `benches/at_crossing.sh sub_line ss_rc_low` |
| sub_line, as above | ff_rc_high | failed on band 15 with "2 source edges between 1e-09 and 3e-09 s", a ring below about 1.5 GHz | 120 | `benches/at_crossing.sh sub_line ff_rc_high` |
| sub_line | ss_cold | failed at the initial operating point on band 15 ("Transient op failed, timestep too small", trouble at node b0, at every step of the ladder), after bands 0 and 3 had run | 300 | `benches/at_crossing.sh sub_line ss_cold` |
| sub_line | ff_hot | trim_span_pct 12.61 (band 15), sub_delay_balanced_ps 0.231, ring 4.35 to 8.97 GHz over bands 15 to 0 at fine 32, sub-line current 5.89 mA | 251 | `benches/at_crossing.sh sub_line ff_hot` |
| sub_line | ss_rc_low | trim_span_pct 12.48 (band 15), sub_delay_balanced_ps 1.167, ring 3.64 to 7.56 GHz over bands 15 to 0 at fine 32, sub-line current 5.99 mA | 211 | `benches/at_crossing.sh sub_line ss_rc_low` |
| sub_line | ff_rc_high | failed on band 15 with "2 source edges between 1e-09 and 2.5e-09 s", a ring below about 1.4 GHz | 188 | `benches/at_crossing.sh sub_line ff_rc_high` |
| pushing | ss_cold | failed at the initial operating point of the band 15 probe, as the sub_line run did | 31 | `benches/at_crossing.sh pushing ss_cold` |
| pushing | ff_hot | pushing_pct_per_pct 0.117 on band 15 at 4.35 GHz, the slowest band at fine 32 | 48 | `benches/at_crossing.sh pushing ff_hot` |
| pushing | ss_rc_low | pushing_pct_per_pct 0.183 on band 12 at 4.10 GHz | 46 | `benches/at_crossing.sh pushing ss_rc_low` |
| pushing | ff_rc_high | pushing_pct_per_pct 0.741 on band 0 at 2.96 GHz, the fastest band at fine 32 | 40 | `benches/at_crossing.sh pushing ff_rc_high` |
| model | ss_rc_low | failed on one model assertion ("divider: ratio 0 outside 8 to 31 at 1993000", at 1.993 us before the loop cases), although the model run itself reached its end. The band table gave 3.46 to 7.81 GHz from band 15 at fine 0 to band 0 at fine 63 | 422 | `benches/at_crossing.sh model ss_rc_low` |
| model | ff_rc_high | failed in the band table: "oscillator gave 1 edges between 1.89e-08 and 2e-08 s" | 203 | `benches/at_crossing.sh model ff_rc_high` |
| model | ss_rc_low, again with the logic of commit 85e2443 (code word, TDC step, vernier sense) | ran to its end without an assertion: band 12, fine 19.36, relock_failures 16 of the ratio changes (no relock_ns), vernier_settle_ns 248, bandwidth_mhz 7.680, peaking_db 0.000, tdc_step_error_pct 0.398 | 347 | `benches/at_crossing.sh model ss_rc_low` |
| model | ss_cold | failed in the band table: "oscillator gave 1 edges between 1.29e-08 and 1.4e-08 s" | 149 | `benches/at_crossing.sh model ss_cold` |
| model | ff_hot | failed in the band table: "no band holds 4.000 GHz with 8 fine codes of headroom (bands span 4.105 to 9.344 GHz)" | 187 | `benches/at_crossing.sh model ff_hot` |
| crossing, switched-capacitor reference (whole run of commit 363ef2f) | all six | ss_cold_high_ghz 4.5836, ff_hot_low_ghz 2.2694, tt_cold_high_ghz 4.9056, ff_hot_rc_low_low_ghz 2.5436, ss_rc_low_low_ghz 2.0237, ff_rc_high_high_ghz 5.1248, all met | 37.2 (all six) | `signoff sim signoff/hanvern.toml crossing --corner tt` |
| divider_fast | ff_hot | fast_errors 0 at 7.00 GHz, delay 53.70 ps | 152 | `benches/at_crossing.sh divider_fast ff_hot` |
| divider_fast | ss_rc_low | fast_errors 0 at 4.20 GHz, delay 76.64 ps | 192 | `benches/at_crossing.sh divider_fast ss_rc_low` |
| divider_fast | ff_rc_high | fast_errors 0 at 7.00 GHz, delay 45.03 ps | 136 | `benches/at_crossing.sh divider_fast ff_rc_high` |
| divider | ss_cold | ratio_errors 0, restart_errors 0, delay 76.40 ps | 429 | `benches/at_crossing.sh divider ss_cold` |
| divider | ff_hot | ratio_errors 0, restart_errors 0, delay 54.41 ps | 495 | `benches/at_crossing.sh divider ff_hot` |
| divider | ss_rc_low | ratio_errors 0, restart_errors 0, delay 77.16 ps | 641 | `benches/at_crossing.sh divider ss_rc_low` |
| divider | ff_rc_high | ratio_errors 0, restart_errors 0, delay 45.48 ps | 531 | `benches/at_crossing.sh divider ff_rc_high` |

The divider counts correctly at every crossing. Its clock-to-output delay follows the process, about 76 ps on SS and 45 to 54 ps on FF.

The fine DAC sets its current with two capacitors switched at the reference across a replica of the ring's swing, so the ring's band extremes hold nearly still over process, supply, temperature and passives (doc/notes/dac_reference_law.md). Band 0 at fine 63 stays above 4.0 GHz and band 15 at fine 0 below 3.0 GHz at every row of the crossing bench: 4.584, 4.906 and 5.125 GHz at ss_cold, tt_cold and ff_rc_high, and 2.269, 2.544 and 2.024 GHz at ff_hot, ff_hot_rc_low and ss_rc_low (whole run of commit 363ef2f). With the former reference, whose current rose with temperature and fell with the resistor scale, the same rows gave 2.817, 3.931, 3.146, 4.109, 4.175 and 3.465 GHz, all six missed. The sub_line, pushing and model runs at the crossings in the table used the former reference and have not been run with the switched-capacitor one.

The range holds there, but band overlap fails at ff_hot_rc_low inside 3.0 to 4.0 GHz: bands 6 and 7 meet near 3.8 GHz and overlap by less than 10% of the narrower band (8.76% in the model bench's 125 C ff band table, whole run of commit c5d5bcd, schematic), because at 125 C and 0.735 V the fine DAC's current falls behind the ring's and the fine range of the faster bands shrinks toward their band step; band overlap is not judged at the other crossings.

Where the sub line runs, it still trims. Its least span is 12.9% at ss_rc_low and ff_hot with the segmented trim bank (12.5% and 12.6% with the binary bank), both on band 15, and the balanced sub delay lies within 1.3 ps of 3T/16. The segmented bank steps evenly there too: its largest step around the balance is 1.04 times the mean step at both crossings, against at most 2 in the project row trim_step_ratio. The sub line draws about 5.9 mA at the hot crossings against 3.5 mA at tt, because its bias comes from the same replica bias as the ring.

The supply pushing is 0.12 and 0.18% of f for 1% of vdd at the hot crossings. At ff_rc_high it is 0.74%/% on band 0 at 2.96 GHz, where the DAC current is lowest. That figure is not taken at 4.0 GHz, which the DCO cannot reach there.

The model bench gave no loop figures at any crossing with the logic before the code word. At ss_cold, ff_hot and ff_rc_high its band table stops because the DCO leaves its range, and at ss_rc_low a model assertion fires when the divider model reads ratio 0 at 1.993 us. The same bench ran to its figures at ss_rc_low with the earlier cells, whose band table reached 6.73 GHz against 7.81 GHz now. The cause of the assertion has not been looked into. With the logic of commit 85e2443 the same crossing ran to its end without the assertion, but 16 ratio changes failed to relock, and the cause has not been looked into either.

At ss_cold both the sub_line deck and the ring deck of the pushing bench failed to find an operating point on band 15, while bands 0 and 3 and the crossing bench's band 0 ran. Op-only runs of the pushing deck (schematic) failed the same way with rshunt at 1e12, with 200 gmin and source steps and with a .nodeset of the band bits, and also on bands 1 and 8, while band 14 converged. The cause is not yet known (doc/notes/crossing_band15_operating_point.md).

## Earlier runs

These runs used the cells before commit 89ca313, with the one-stage sub cell and the fine DAC referenced to a divider of vdd. The model runs used benches/at_crossing.sh, and the others came before it and used the headers of benches/header.sh. The crossing bench sets ss_cold and ff_hot itself and runs under signoff.

| Bench | Crossing | Figures | CPU (s) | Run |
|---|---|---|---|---|
| model | ss_cold | failed in the band table: "oscillator gave 1 edges between 3.9e-09 and 5e-09 s" (band 0, fine 0) | 78 | `benches/at_crossing.sh model ss_cold` |
| model | ff_hot | failed in the band table: "no band holds 4.000 GHz with 8 fine codes of headroom (bands span 5.370 to 11.578 GHz)" | 91 | `benches/at_crossing.sh model ff_hot` |
| model | ss_rc_low | band 9, fine 41.92; relock_ns 986.1; no vernier_settle_ns (vernier_fail 1, residual 6.92 ps); bandwidth_mhz 7.971; peaking_db 0.503 | 191 | `benches/at_crossing.sh model ss_rc_low` |
| model | ff_rc_high | band 2, fine 43.51; relock_ns 726.0; no vernier_settle_ns (vernier_fail 1, residual 14.38 ps); bandwidth_mhz 13.140; peaking_db 0.351 | 215 | `benches/at_crossing.sh model ff_rc_high` |
| comparator | all four | threshold_ps 0 | not recorded | comparator bench outside CI, schematic |
| sub_line | ss_cold | no figure, the DCO leaves its range (one ring edge between 1 and 2.5 ns on band 0) | 49 | sub_line bench outside CI, schematic (doc/notes/sub_line_trim_span.md) |
| sub_line | ff_hot | trim_span_pct 11.80 (band 15) | 193 | as above |
| sub_line | ss_rc_low | trim_span_pct 12.84 (band 15) | 171 | as above |
| sub_line | ff_rc_high | trim_span_pct 15.39 | 175 | as above |
| divider_fast | ss_cold | fast_errors 0 | not recorded | divider_fast bench outside CI, schematic |

At ss_cold the ring ran under 0.75 GHz on band 0, so the 1.1 ns measuring window of the first band held a single edge and the model bench stopped. At ff_hot the slowest band ran at 5.37 GHz. At ss_rc_low and ff_rc_high the model bench completed, with relock_ns within 1000 ns and peaking under 2 dB at both. The bandwidth was inside 7 to 13 MHz at ss_rc_low but 13.14 MHz at ff_rc_high, and the vernier did not settle, as at tt, ss and ff with the one-stage sub cell.

## Clock of the divider_fast bench

The divider_fast bench takes its clock from the process letter of the corner name (4.2 GHz on SS, 7.0 GHz on FF), not from the ring at that corner. With the present cells the ring reaches 7.81 GHz at ss_rc_low (model band table, band 0 at fine 63) and 9.34 GHz at ff_hot (model band table), so at those two crossings the divider has not been run at the fastest clock that the ring can give. With the earlier cells the tops were 6.73 and 11.58 GHz. At ss_cold (top 2.82 GHz, crossing bench) and ff_rc_high (band 0 at 2.96 GHz at fine 32) the bench's clock is above the ring's top.

## Not run

The loop, hop_kick and oscillator benches were not run at any crossing because of their cost, and only the crossing bench's two band extremes cover the oscillator at ss_cold and ff_hot. The comparator, divider and divider_fast benches were not run again with the present cells, because they use none of the cells that changed. The logic bench has no corner.
