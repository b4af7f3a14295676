# Two-stage sub cell

Each sub cell must delay its ring node by 3T/16, which is 67.5 degrees of the oscillation. The trim bank adds a small relative load to the cell, and what matters is how far that load moves the delay.

## Why one stage cannot trim

A single pole with a phase lag of phi = atan(wt) at the oscillation changes that lag by wt/(1+(wt)^2) radians for a unit relative change of its time constant. At 67.5 degrees (wt = 2.41) this is 0.35 rad against a lag of 1.18 rad, so the delay moves by only 0.30 of any relative change in load or current. Split over two poles of 33.75 degrees each (wt = 0.67), each pole gives 0.46 rad and both together 0.92 rad against the same 1.18 rad, so the delay moves by 0.78 of the relative load change, 2.6 times as much. The one-stage cell was also close to its 90 degree limit and left its output swinging about half of a ring node (doc/notes/sub_line_trim_span.md).

The two-stage cell is in analog/sub_cell.sp with a trim bank and a scaled band bank (analog/sub_band_bank.sp) on both stage outputs. Each stage runs at 7/12 of a ring cell's current, and the first input pair keeps the 40 fins of the one-stage cell, so every ring node sees the same load.

## One cell for sub cells and replicas

The four sub cells and their four replicas in analog/sub_line.sp are all instances of the same sub_cell on the same band and trim bits. The comparator balances each replica against its sub cell, so any difference between the two would turn into a fixed error of the odd phases that the trim cannot see. The replica differs only in its input, which is a sub node instead of a ring node, and in the dummy input pair on its output.

## Figures in the tree

From `signoff sim signoff/hanvern.toml sub_line --corner CORNER` on the cells of commit 89ca313 (schematic). The middle band is the highest band holding 4.0 GHz in the oscillator bench with these cells, band 3 at tt, band 2 at ss and band 6 at ff. The least span and the worst balanced error come from band 15 at every corner, so the earlier runs with band 3 at ss and band 8 at ff gave the same two figures.

| Corner | trim_span (%) | sub_delay_balanced (ps) | Balance codes | Sub-line current (mA) | CPU (s) |
|---|---|---|---|---|---|
| tt | 14.75 | 0.374 | 28 to 32 | 3.480 | 218 |
| ss | 13.66 | 1.168 | 30 to 32 | 3.869 | 253 |
| ff | 14.99 | 0.912 | 26 to 31 | 3.424 | 247 |

## Cost

The same bench at tt on a copy of the tree with the one-stage sub_cell.sp and trim_bank.sp of commit 89ca313^ and the new fine DAC and replica bias gave 2.958 mA (`benches/at_crossing.sh sub_line tt` on the copy, schematic, 93 CPU s). The two-stage sub line therefore draws 1.18 times the current of the one-stage line, 0.52 mA or 0.37 mW more at 0.7 V. The ring on band 3 at fine 32 runs at 3.890 GHz with it against 3.911 GHz with the one-stage cell (0.5% slower).
