# Phase spacing by mismatch source

The spacing bench was run at tt with the 15 mV threshold draws kept on one group of transistors at a time and every other transistor left at its nominal threshold. The search, the measurement and the draws are those of the bench (benches/spacing.py), so a group's figures show what its mismatch alone leaves after the vernier trims the pairs. Sigma is the RMS of the adjacent spacing errors of all seeds (16 a seed trimmed, 8 in fallback), whose mean is zero because the spacings of a seed add up to its period. Worst is the largest error over the seeds.

The figures are from the schematic (transistors), made by `make spacing-sources` (benches/spacing_sources.py, report of commit 036e11e) on the cells of commit 3197560, one run folder a group under build/spacing_sources. The budget column is the plan's spacing budget at 4.0 GHz in ps sigma, with its lines for the sub line (sub and replica mismatch after trim 0.8, sub-cell input edge 0.5, trim step 0.3) added as a root sum of squares.

| Group | Transistors drawn | Trimmed sigma (ps) | Trimmed worst (ps) | Budget, trimmed | Fallback sigma (ps) | Fallback worst (ps) | Budget, fallback | Seeds | Off target | CPU (s) | Bench commit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ring | delay cells, band banks and replica bias | 2.35 | 7.09 | 1.0 | 1.85 | 5.16 | 1.0 | 8 | 0 | 1670 | 4b30f47 |
| sub | sub and replica cells with their band and trim banks | 2.91 | 9.62 | 1.0 | 0.12 | 0.32 | no line | 8 | 0 | 1543 | 4b30f47 |
| comparator | bb_comparator with its sa_flop, and the clock converters feeding it | 0.83 | 2.53 | 0.5 | 0.06 | 0.11 | no line | 8 | 0 | 1698 | 4b30f47 |
| path | the 16 phase paths (converter, gate, buffer) | 1.49 | 4.47 | 0.5 | 1.60 | 3.65 | 0.5 | 8 | 0 | 1557 | 4b30f47 |
| root sum of squares | | 4.11 | | 1.6 | 2.45 | | 1.1 | | | | |
| none | no transistor drawn, one seed | 0.24 | 0.36 | | 0.06 | 0.09 | | 1 | 0 | 196 | 4b30f47 |
| all groups together | every group above | 4.11 | 13.41 | 1.6 | 2.52 | 5.61 | 1.1 | 8 | 0 | 1628 | 036e11e |

A seed whose ring cannot reach 4.0 GHz at any band and fine code is measured at the frequency it reaches, and its errors are taken against T/16 of that frequency. The column off target counts the seeds more than 2% from 4.0 GHz. The row all groups together is the bench with every group drawn, from build/signoff/hanvern/spec/spacing/tt of the sign-off run of commit 036e11e (one whole `bash .ci/run` on a clean clone).

The bench commit is the one the group ran with, a plus sign marking changes not yet committed. The bench changed between those commits in its ff step, its measurement windows (5% longer from commit f5d7019, and sized for a slow seed) and its seeds_off_target figure.

Note that a group's sigma also holds the spacing error that the present cells give with no mismatch at all (the row none), since every run carries it. The root sum of squares therefore counts that error once for each group.

The limits of the specification are 5 ps for the worst trimmed spacing and 4 ps for the worst fallback spacing over 8 seeds.
