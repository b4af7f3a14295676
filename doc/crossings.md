# Crossings

The crossings put one process corner at the supply and temperature of another, with the resistors and capacitors of the cells scaled away from the transistors (rscale and cscale in the header). Signoff runs only tt, ss and ff, so the block benches are run at the crossings outside CI and their results are kept here.

| Crossing | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_cold | SS | 0.665 | -40 | 1.2 |
| ff_hot | FF | 0.665 | 125 | 0.8 |
| ss_rc_low | SS | 0.665 | 125 | 0.8 |
| ff_rc_high | FF | 0.735 | -40 | 1.2 |

## Running a bench

`benches/at_crossing.sh BENCH CROSSING` runs one command bench of signoff/hanvern.toml at one crossing, in build/crossings/BENCH/CROSSING. The header comes from benches/header.sh with the seed and option line that signoff adds, and cells.spice joins analog/CELL.sp over the bench's cell list, as signoff does apart from comments. The script sets the SIGNOFF_ variables that Corner.from_environment reads and runs the bench's command. It prints the bench's figures and then run_cpu_s, the user and system time of the whole command. A bench that fails prints its message, and the script exits non-zero.

## Results

Every figure is from the schematic. No run stalled.

| Bench | Crossing | Figures | CPU (s) | Run |
|---|---|---|---|---|
| divider_fast | ff_hot | fast_errors 0 at 7.00 GHz, delay 53.70 ps | 152 | `benches/at_crossing.sh divider_fast ff_hot` |
| divider_fast | ss_rc_low | fast_errors 0 at 4.20 GHz, delay 76.64 ps | 192 | `benches/at_crossing.sh divider_fast ss_rc_low` |
| divider_fast | ff_rc_high | fast_errors 0 at 7.00 GHz, delay 45.03 ps | 136 | `benches/at_crossing.sh divider_fast ff_rc_high` |
| divider | ss_cold | ratio_errors 0, restart_errors 0, delay 76.40 ps | 429 | `benches/at_crossing.sh divider ss_cold` |
| divider | ff_hot | ratio_errors 0, restart_errors 0, delay 54.41 ps | 495 | `benches/at_crossing.sh divider ff_hot` |
| divider | ss_rc_low | ratio_errors 0, restart_errors 0, delay 77.16 ps | 641 | `benches/at_crossing.sh divider ss_rc_low` |
| divider | ff_rc_high | ratio_errors 0, restart_errors 0, delay 45.48 ps | 531 | `benches/at_crossing.sh divider ff_rc_high` |
| model | ss_cold | failed in the band table: "oscillator gave 1 edges between 3.9e-09 and 5e-09 s" (band 0, fine 0) | 78 | `benches/at_crossing.sh model ss_cold` |
| model | ff_hot | failed in the band table: "no band holds 4.000 GHz with 8 fine codes of headroom (bands span 5.370 to 11.578 GHz)" | 91 | `benches/at_crossing.sh model ff_hot` |
| model | ss_rc_low | band 9, fine 41.92; relock_ns 986.1; no vernier_settle_ns (vernier_fail 1, residual 6.92 ps); bandwidth_mhz 7.971; peaking_db 0.503 | 191 | `benches/at_crossing.sh model ss_rc_low` |
| model | ff_rc_high | band 2, fine 43.51; relock_ns 726.0; no vernier_settle_ns (vernier_fail 1, residual 14.38 ps); bandwidth_mhz 13.140; peaking_db 0.351 | 215 | `benches/at_crossing.sh model ff_rc_high` |

The divider counts correctly at every crossing. Its clock-to-output delay follows the process, about 76 ps on SS and 45 to 54 ps on FF.

At ss_cold the ring runs under 0.75 GHz on band 0, so the 1.1 ns measuring window of the first band holds a single edge and the bench stops. At ff_hot the slowest band runs at 5.37 GHz. Both agree with the crossing bench below, and neither run reaches the loop cases.

At ss_rc_low and ff_rc_high the model bench completes. Set against the limits of the model rows, relock_ns stays within 1000 ns at both crossings, and peaking stays under 2 dB. The bandwidth is inside 7 to 13 MHz at ss_rc_low but 13.14 MHz at ff_rc_high, just above the limit. The vernier does not settle, as at tt, ss and ff.

## Earlier runs

These runs came before benches/at_crossing.sh. The comparator, sub-line and divider_fast runs used the headers of benches/header.sh. The crossing bench sets ss_cold and ff_hot itself and runs under signoff.

| Bench | Crossing | Figures | CPU (s) | Run |
|---|---|---|---|---|
| comparator | all four | threshold_ps 0 | not recorded | comparator bench outside CI, schematic |
| sub_line | ss_cold | no figure, the DCO leaves its range (one ring edge between 1 and 2.5 ns on band 0) | 49 | sub_line bench outside CI, schematic (doc/notes/sub_line_trim_span.md) |
| sub_line | ff_hot | trim_span_pct 11.80 (band 15) | 193 | as above |
| sub_line | ss_rc_low | trim_span_pct 12.84 (band 15) | 171 | as above |
| sub_line | ff_rc_high | trim_span_pct 15.39 | 175 | as above |
| divider_fast | ss_cold | fast_errors 0 | not recorded | divider_fast bench outside CI, schematic |
| crossing | ss_cold | 0.749 GHz at band 0, fine 63 | 16 (both) | `signoff sim signoff/hanvern.toml crossing --corner tt`, schematic |
| crossing | ff_hot | 5.363 GHz at band 15, fine 0 | | as above |

## Clock of the divider_fast bench

The divider_fast bench takes its clock from the process letter of the corner name (4.2 GHz on SS, 7.0 GHz on FF), not from the ring at that corner. The model band tables put the ring's top, band 0 at fine 63, at 6.73 GHz at ss_rc_low and 11.58 GHz at ff_hot. At those two crossings the divider has therefore not been run at the fastest clock that the ring can give. At ff_rc_high (top 4.92 GHz) and ss_cold (top 0.749 GHz) the bench's clock is above the ring's top.

## Not run

The loop and hop_kick benches were not run at any crossing because of their cost. The oscillator and pushing benches were not run there either, and only the crossing bench's two band extremes cover the oscillator at ss_cold and ff_hot. The model bench gives no loop figures at ss_cold and ff_hot, and the sub_line bench none at ss_cold, because the DCO leaves its range there. The logic bench has no corner.
