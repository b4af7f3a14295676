# TDC step spread over the corners

The tap delay of a loaded inverter changes by a factor of about 1.6 to 1.7 from ff to ss on this kit, while the allowed LSB range of 5 to 8 ps is a factor of 1.6. Any load that follows cscale widens the spread, because cscale rises from 0.8 at ff to 1.2 at ss on top of the device spread. The LSB is therefore set by device gate capacitance on slvt inverters, the flavour with the smallest spread, and the stages are made wide so that the fixed wire load is a small part of each tap load.

| Line variant | ff (ps) | tt (ps) | ss (ps) | ss / ff |
|---|---|---|---|---|
| 1 fin stages, wire load only | 3.7 | 5.1 | 7.4 | 2.0 |
| 2 fin stages, 0.5 fF ideal load per tap | 4.29 | 6.51 | 10.13 | 2.36 |
| 2 fin stages, 8 fin MOS load per tap | 5.02 | 6.24 | 8.24 | 1.64 |
| 4 fin stages, 19 fin MOS load per tap | 5.12 | 6.18 | 7.91 | 1.55 |
| two 4 fin lines, 14 and 13 fin couplers | 5.08 | 6.23 | 8.05 | 1.58 |
| two 4 fin lines, 13 and 12 fin couplers | 4.88 | 5.99 | 7.74 | 1.59 |
| two 4 fin lines, 19 fin MOS load per tap | 5.15 | 6.21 | 7.96 | 1.55 |

The last row is the line in use. The figures are the mean tap delay of the first edge at vdd/2 with stop held low. Ideal capacitors are not used, because they follow cscale. The spread leaves a window of only a few percent around 6.2 ps at tt. With the flops clocked, the code step of the block testbench is 6.27, 8.14 and 5.34 ps at tt, ss and ff, so ss sits 0.14 ps over its limit with 19 fin loads.
