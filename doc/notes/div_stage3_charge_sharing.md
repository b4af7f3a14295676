# Divider cells lost their state between clock edges

The third stage of each TSPC flop in div23 had its clock device at the foot of the pull-down stack. While the clock was low, the precharged second-stage node turned the upper device on and joined the held output to the isolated stack node. Cells 1 to 3, whose clocks stay low for several input periods, shared charge onto that node and their outputs settled near mid-rail, so the chain set to ratio 16 divided by 8.

The clock device is now placed next to the output in every third stage (div23, the restart flop in divider, prescaler and retimer). The held output is isolated from the stack while the clock is low, and the chain divides by 16.
