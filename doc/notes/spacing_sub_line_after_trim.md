# Sub line mismatch left after the vernier trim

With the 15 mV draws on the sub and replica cells alone (every other transistor nominal), the spacing bench at tt left the 16 trimmed phases 2.90 ps sigma off T/16, against about 1.0 ps that the plan's sub-line lines allow (0.8 ps after trim, 0.5 ps of input edge, 0.3 ps of trim step). The worst seed was 9.34 ps off (seed 6, phase 1 late, so the spacing from phase 0 to phase 1 was 24.9 ps and from phase 1 to phase 2 was 6.2 ps). The figures are from the by-source run of `make spacing-sources` (schematic, tt, doc/spacing_sources.md). The search ended on codes 21 to 43 for all seeds, none within 2 of a rail, so the trim range was not the limit.

| Seed | Trimmed half (ps) | Complement half (ps) |
|---|---|---|
| 1 | 3.44 | 4.60 |
| 2 | 3.63 | 3.31 |
| 3 | 4.46 | 4.07 |
| 4 | 2.77 | 4.04 |
| 5 | 3.69 | 2.27 |
| 6 | 4.72 | 9.34 |
| 7 | 2.35 | 5.89 |

The trimmed half takes the spacings into and out of phases 3, 5, 7 and 9, whose replica outputs the comparators see. The complement half takes those of phases 11, 13, 15 and 1.

## Cause

Two effects add up. The vernier balances each replica against its main phase, not the sub cell itself, so the difference between a sub cell and its replica stays on the phase, at full size rather than the half that the plan assumed. One code also trims both outputs of a sub cell, while only one output is compared. A draw that skews the two outputs of a sub cell, such as one on a single input device of its first stage, is seen by no comparator and lands on the complement phase, and the largest errors (seeds 6 and 7) are on that half, as design review finding R19 predicted.

## Fix

Not made here, since the cells are measured as they are. The sub cell and its replica must match better than their present input and load devices allow at 15 mV (a larger sub cell gate area by length, or a lower sensitivity of the delay to the threshold), and the complement halves need their own comparison or a sub cell whose two outputs cannot skew apart, as R19 proposes.
