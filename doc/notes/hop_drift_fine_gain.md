# Band hops lose lock when the temperature moves after calibration

The model bench's drift case calibrates every ratio at one end of the temperature range, locks each ratio in turn and moves the DCO's band table to the other end over 400 us and back (doc/model.md). With one band step a ratio, counted toward the slower neighbour and used for hops both ways, it lost lock 17, 18 and 20 times at tt, ss and ff (model bench on commit ece68c6, models fitted at each corner). band_search now counts the step to each neighbour of the stored band and band_hop takes the step of the pair it crosses. The drift case still loses lock 12, 15 and 13 times (model bench on commit 67ec540): each of the 12 hops at tt and 15 of the 16 at ss is followed by a loss of lock.

## Cause

The band ratios hold over temperature, but the relative fine gain a code does not. On the band tables of the model bench at -40 and 125 C, with each corner's own supply and passives (drift_bands.csv of those runs):

| Corner | Fine gain a code at 125 C, band 8 | At -40 C | Step from band 8 to 9 at 125 C | At -40 C | Frequency at mid code, -40 C against 125 C |
|---|---|---|---|---|---|
| tt | 0.168% | 0.229% | 28.1 codes | 20.6 codes | 0.936 |
| ss | 0.172% | 0.224% | 27.8 codes | 21.5 codes | 0.911 |
| ff | 0.091% | 0.218% | 51.5 codes | 21.6 codes | 0.804 |

A step counted in codes at one end is 25 to 35% off at the other end at tt and ss, several codes on a step of 20 to 40. One code moves the stop edge about 8 ps a reference cycle at 4 GHz, so a hop that lands 2 codes off or more saturates the TDC within a few cycles, and lock is declared lost when the 32 cycles of blanking after the hop end.

At ff the fine DAC's current falls behind the ring's as it warms: at 125 C, 0.735 V and passives at 0.8 the fine range of bands 0 to 4 is narrower than their band step, so they leave gaps of up to 1.5% to their slower neighbours, and band 5 overlaps its neighbour by 0.2%. 4.0 GHz then lies near the top of band 6 and below the bottom of band 5, and 7 of the 13 ff losses come with no hop, as the fine code runs into its end. The band_overlap row is judged only at the sign-off corners (ff at -40 C), where the overlap is 45%; at these hot conditions bands 6 and 7 overlap by less than 10% of the narrower band inside the range (doc/crossings.md). The tt and ss tables at 125 C overlap by 3.2 to 7.1% between adjacent bands.

## Fix

Not fixed. A hop must land well within one code at the temperature where it happens: on the tt package of the run above, landing codes worked out from the present tables kept lock through every hop, and the same codes one code up or down lost lock 5 and 4 times (doc/open_rows.md). Hence the step in codes must follow the fine gain in lock. The step measured at calibration is a ratio of band frequencies times the fine gain of that moment, and the ratio holds. A measurement in lock of the fine gain against the retimer's phase step (T/8), both read by the TDC in frames like those of tdc_gain, gives the fine gain without the TDC LSB, which also moves with temperature; the stored step is then scaled by the fine gain at calibration over the fine gain now. The TDC step measurement already spreads by about 4% with the moment of the first lock (doc/notes/tdc_step_spread.md), which would leave about 1.5 codes on a step of 40, so that measurement needs a finer sweep of the lock point first. A perfect fine gain still left 7 losses at tt, since the band ratios themselves move by up to 4% of a step there (doc/open_rows.md), so the landing also needs a trim from the phase slope that the TDC shows in the cycles after the hop. At ff hot the DCO itself needs a wider fine range before any logic can keep lock across the bands.
