# Phase spacing by mismatch source

The spacing bench was run at tt with the 15 mV threshold draws kept on one group of transistors at a time and every other transistor left at its nominal threshold. The search, the measurement and the draws are those of the bench (benches/spacing.py), so a group's figures show what its mismatch alone leaves after the vernier trims the pairs. Sigma is the RMS of the adjacent spacing errors of all seeds (16 a seed trimmed, 8 in fallback), whose mean is zero because the spacings of a seed add up to its period. Worst is the largest error over the seeds.

The figures are from the schematic (transistors), made by `make spacing-sources` (benches/spacing_sources.py) with the bench of commit 67e0814 on the cells of commit 7dc4541, one run folder a group under build/spacing_sources. The budget column is the plan's spacing budget at 4.0 GHz in ps sigma, with its lines for the sub line (sub and replica mismatch after trim 0.8, sub-cell input edge 0.5, trim step 0.3) added as a root sum of squares.

| Group | Transistors drawn | Trimmed sigma (ps) | Trimmed worst (ps) | Budget, trimmed | Fallback sigma (ps) | Fallback worst (ps) | Budget, fallback | Seeds | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| sub | sub and replica cells with their band and trim banks | 2.90 | 9.34 | 1.0 | 0.15 | 0.37 | no line | 8 | 1699 |
| comparator | bb_comparator with its sa_flop, and the clock converters feeding it | 0.98 | 2.29 | 0.5 | 0.17 | 0.51 | no line | 8 | 1553 |
| root sum of squares | | 3.06 | | 1.6 | 0.23 | | 1.1 | | |
| none | no transistor drawn, one seed | 0.71 | 1.06 | | 0.20 | 0.34 | | 1 | 178 |

Note that a group's sigma also holds the spacing error that the present cells give with no mismatch at all (the row none), since every run carries it. The root sum of squares therefore counts that error once for each group.

The limits of the specification are 5 ps for the worst trimmed spacing and 4 ps for the worst fallback spacing over 8 seeds.
