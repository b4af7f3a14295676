# Comparator threshold in each chop state

The first comparator sampled one edge in a StrongARM flop against a mid-supply divider, clocked by the other edge. The strobe passed a transmission gate, the enable gate and an inverter, and the data passed only the transmission gate. At tt the flop was clocked 12 ps after its input edge and then waited for a low data input to rise, so the threshold was -27 ps with chop = 0 and +25 ps with chop = 1. The chopped mean cancelled to about -1 ps, but a binary search in either polarity alone rails.

The comparator is now a symmetric edge arbiter. Each port passes one transmission gate to either side, and two cross-coupled NAND gates let the first rising edge pull its own grant low and hold the other side off. Neither edge passes a gate before the race. The sense-amplifier flop only reads which grant is low. Its clock is the AND of both inputs and the enable, delayed by three inverters so that the race has settled before it is read. The AND gate is two parallel stacks with the input order swapped, so both sides carry the same load.

When the first input falls, the race runs again the other way while the second input is still high. The clock falls with the first falling input, before the grants swap, and the latched flop holds its result through the swap. A clock derived from the grants was avoided because it would glitch during that swap and make the flop decide a second time.

The output keeps its old sense: out is set when r is early with chop = 0 and when c is early with chop = 1.

## Results

All figures are from the comparator bench on the schematic, with a bisection resolution of 0.125 ps.

| Run | chop = 0 | chop = 1 |
|---|---|---|
| tt, ss, ff | 0 ps | 0 ps |
| ss cold, ff hot, ss with passives at 0.8, ff with passives at 1.2 (benches/header.sh) | 0 ps | 0 ps |
| tt, 15 mV sigma threshold mismatch, seeds 1 to 8, worst | 0.75 ps | 0.625 ps |

The nominal threshold is zero because the two paths are identical. At tt a rising edge on either port draws 0.46 fC in both chop states, against 0.33 fC (data side) and 0.54 fC (strobe side) before, so the new load lies 5% above the old mean of the two states on r and within 1% of it on c. These charges are from a schematic run at tt with a 15 ps ramp on each port.

## Bench

An slvt driver stage fed straight from the source stalled the solver at ff near a zero offset and was replaced by an lvt stage of the same fin count. The bisection bracket is shifted by half a step, so it never tests a zero offset, where the nominal arbiter sees an exact tie and round-off picks the winner. The latches have no DC operating point at ss cold, so each run starts from zero under a supply ramp.
