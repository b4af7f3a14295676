# TDC codes came in pairs

Each flop of the first TDC compared two adjacent taps, one rising and one falling. The NMOS-input StrongARM does not switch where the two taps cross. When both inputs are high it resolves almost at once, and when both are low it waits for the rising input, so every flop flipped when its falling tap crossed. Only the even taps fall for a rising start edge, so flops 2m and 2m+1 flipped together and the code moved in steps of two.

## Fix

A second line of 16 inverters (tapbar0 to tapbar15) is driven from start through one head inverter, and flop k compares tap k with tapbar k. The inputs are swapped on the even taps, which fall for a rising start. The two inputs of every flop move in opposite directions and cross near mid supply, and one of them is always high, so every flop decides quickly. Each tap carries one MOS load tied to a rail, an NMOS on the taps that fall for a rising start and a PMOS on the taps that rise.

## Skew between the lines

With a 2 fin head inverter and a 4 fin first stage, tapbar0 crossed mid supply 4.9 ps after tap0 at tt. On odd flops the rising input was then the early one and the inputs crossed above mid supply, while on even flops they crossed below it, where the StrongARM is slower. Code widths alternated between about 4 and 8 ps. The head inverter is now 4 fins and the first stage of the tap line 3 fins, which holds the skew within 0.4 ps from tap1 onwards at tt, ss and ff (1.2 ps at tap0).

## Rejected fix

Comparing every tap with one shared mid-supply reference (a 20 kohm divider with 5 fF) was tried first and fails. While a rising tap is still at 0 V, the only conducting input device is the one at 0.35 V, so the flop resolves slowly and the tap rises inside its decision window. A falling tap starts at vdd and the flop resolves at once. Flops on rising taps therefore sampled more than one LSB later than flops on falling taps, and at tt every code of the sweep carried bubbles (q3 set while q2 was clear, with stop 5 ps ahead of start).
