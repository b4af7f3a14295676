# Sense-amplifier flop favoured its previous decision

The first sa_flop drove a NAND SR latch through the top device of each stack. The stack node under that device floats or sits at ground depending on the stored state, so the gate capacitance on the two front-end outputs differed by the stored bit. With 0.5 mV at the input the flop repeated its previous decision in every cycle at tt. Moving the front-end outputs to the bottom device of each stack cured it.

## Ratioed latch

The NAND latch was then replaced by two cross-coupled 1 fin inverters set by 2 fin PMOS pull-ups, which saves two devices. The pull-up on the side of the stored bit has its drain at vdd and a full channel once it turns on, while the other one is in saturation, so the front-end output on the stored side carries more gate capacitance. The flop then favoured the opposite of its previous decision at 0.1 mV (tt) and 0.2 mV (ss). An ideal 0.35 fF added to each front-end output (0.5 fF with the wire load) dilutes the difference, so 0.2 mV of alternating sign decides correctly at tt, ss and ff. The extra load raises the clk-to-q delay by about half.

## Middle-node precharge

Dropping the two PMOS devices that precharge the middle nodes of the StrongARM leaves those nodes at whatever the last decision left. The flop then repeated the sign of a rail-to-rail input at 0.5 mV in the next cycle, so those devices are kept. The sa_flop testbench checks this case.
