# Comparator threshold in each chop state

The flop compares the sampled edge with the mid-supply divider, and its strobe passes a transmission gate, the enable gate and an inverter first. At tt the clock reaches the flop 12 ps after b, and the StrongARM then waits for a low data input to rise, so the data still wins when it arrives well after the strobe. The threshold skew is -27 ps with chop = 0 and +25 ps with chop = 1 (2 ps steps), which the chopped mean cancels to about -1 ps.

Each polarity alone lies far outside the trim range, so a binary search run separately in each polarity will rail in both. The data path needs a delay matched to the strobe path (a copy of the gate and inverter), or the comparison must be made against the other edge instead of the divider. Neither is built yet.
