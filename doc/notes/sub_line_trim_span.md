# Sub-line trim span and replica balance

The sub cell was a single delay stage loaded for 3T/16, which puts its one pole near 67 degrees. Driven by a ring node, such a stage cannot pass 90 degrees, and near 67 degrees its phase moves by only about a third of any relative change in load or current. The trim bank, at about 15% of the node load, therefore moved the sub delay by 3 to 4% either way. The same stage left the sub node swinging about 0.17 V against the ring's 0.29 V, so the replica, which is driven by a sub node, ran slower than the sub cell it copies. Its pair stayed late on every trim code, so no code balanced it.

The sub cell now has two stages of about 34 degrees each, with the trim bank and a scaled band bank (sub_band_bank) on both stage outputs. Each stage runs at 7/12 of a ring cell's current with its loads and tail scaled to match, so the clamped swing is that of the ring. The first input pair keeps its 40 fins, so every ring node sees the same load as before. The replica is still an instance of sub_cell on the same band and trim codes. In the block deck (benches/blocks/sub_line.sp, tt, band 3, trim 32) the sub node now swings 0.307 V against the ring's 0.289 V.

## Attempts

Each line gives the sub_line bench at tt (schematic) unless it says otherwise. The span is the least of the two signs over band 0, the 4.0 GHz band and band 15, and the balanced error is the worst over the same bands.

| Variant | Span (%) | Balanced error (ps) | Sub-line current (mA) |
|---|---|---|---|
| One stage, 0.5 fF trim LSB (as built first) | 2.64 | no balance, pair 3.0 to 12.9 ps late | 3.025 |
| One stage with a booster pair, bleed sources and a 4 fF trim LSB (earlier variant, tt, ss, ff) | 6.82, 6.50, 6.98 | 1.443, 1.042, 0.774 | about 6 |
| Two stages, 0.17 fF trim LSB, 6 and 3 fF fixed loads (band 3 only) | 23.2 | about 2 (interpolated), 2.66 T/16 at code 32 | 3.553 |
| Two stages, 9 and 6 fF fixed loads (band 3 only) | 19.2 | 0.12 (interpolated) | 3.555 |
| Two stages, 9 and 6 fF, all three bands | 11.92 (band 15) | 0.305 | 3.556 |
| Two stages, 0.21 fF trim LSB, band caps up 8%, 7.7 and 4.7 fF fixed loads | 14.56 | 0.379 | 3.555 |

The last line is the circuit in use. Moving the fixed load between the two stages (12 and 3 fF against 6 and 9 fF) changed the balanced error by less than 0.3 ps.

## Figures

From the sub_line bench at each corner (schematic), with the 4.0 GHz band taken as band 3 at tt and ss and band 8 at ff.

| Corner | Least span (%) | Balanced error (ps) | Balance codes | Untrimmed sub delay (T/16) | Sub-line current (mA) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 14.56 (band 15) | 0.379 (band 15) | 28 to 32 | 3.01 to 3.13 | 3.555 | 176 |
| ss | 13.51 (band 15) | 0.866 (band 15) | 31 to 32 | 3.03 to 3.09 | 4.352 | 167 |
| ff | 14.61 (band 15) | 0.823 (band 15) | 27 to 31 | 3.01 to 3.14 | 3.998 | 223 |

At tt the ring on band 5 at fine 32 runs at 3.497 GHz against 3.514 GHz with the first sub cell (0.5% slower), and the sub line draws 1.18 times its former current (1.19 at ss and 1.18 at ff, band 3).

## Start-up of the bench

A run started from a frozen ring wave leaves the band and trim capacitors charged away from their mean, and their inner nodes recover through the 200 kOhm bias resistors over several nanoseconds. In a 10 ns run of the first sub cell at band 0 the pair error of two pairs fell from 10.7 to 7.3 ps while the other two rose from 0.9 to 5.4 ps, all heading for 6.4 ps. The pair error of 2.4 ps that the 5 ns block deck (benches/blocks/sub_line.sp) gave at tt on band 3 was read before the caps had settled. Both the block deck and the sub_line bench now start from the balanced operating point with a small current kick, and the pairs then agree within 0.2 ps from 1 ns on.

## Crossings

The same bench was run outside CI with the headers of benches/header.sh. The 4.0 GHz band is taken as band 3 there.

| Crossing | Least span (%) | Balanced error (ps) | Sub-line current (mA) | CPU (s) |
|---|---|---|---|---|
| ss_cold | no figure, the ring gave one edge between 1 and 2.5 ns on band 0 | | | 49 |
| ff_hot | 11.80 (band 15, ring at 5.59 GHz) | 0.856 | 9.40 | 193 |
| ss_rc_low | 12.84 (band 15) | 0.884 | 4.35 | 171 |
| ff_rc_high | 15.39 | 0.490 | 3.99 | 175 |

At ss_cold and ff_hot the DCO itself is far outside its range (the fine DAC current is set near threshold), so these runs say little about the sub line. The ff_hot span falls short of 12% on band 15, where the ring runs at 5.6 GHz. The first ff_rc_high run failed at the initial operating point on band 15 (trouble on the band code net), and the bench deck now puts 1 TOhm from every node to ground, which gave the same figures at tt to the last digit. The ff_hot and ss_rc_low runs came before that option.

## What remains

A trim LSB now moves a sub delay by about 0.3 to 0.4 ps on the 4.0 GHz band, against the 0.15 ps of the spacing budget, so a balanced pair can be up to half an LSB of pair delay off. The replica also differs from the sub cell in its input, a sub node rather than a ring node, and at the balancing code the sub delay lies within 0.87 ps of 3T/16 at tt, ss and ff. Both belong on a line of their own in the spacing budget.
