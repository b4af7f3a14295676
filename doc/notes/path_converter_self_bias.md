# Self-bias cancels only part of the converter offset

The feedback resistor holds the input node at the mean of the inverter output. Because that output is a full-swing square wave, its mean changes by only 2 vdd/T for each picosecond of edge shift (5.6 mV/ps at 4 GHz), which is close to the input slope at the gate (about 6 mV/ps). A trip-point shift is therefore only about halved, and a single-ended converter left 0.9 ps of skew from its input inverter alone. Stacking the input devices did not help, because the inner devices then carried most of the sensitivity.

The inn input now has its own self-biased inverter that drives out directly, in parallel with the output inverter of the inp branch. Both branches switch out at nearly the same time, so their offsets average. The path estimate fell to 0.72 ps at tt (root sum of squares of single-device shifts), and 8 seeds gave 0.54 to 0.58 ps sigma at tt, ss and ff.
