# Power-up of the whole core

## No operating point

With the divider, prescaler, retimer and sense-amplifier latches in the deck, ngspice found no DC operating point for the whole core: gmin stepping, source stepping and the transient operating point all failed after about three minutes. The TSPC nodes have no DC solution, and the latches are bistable.

The closed-loop and oscillator benches therefore start with `uic` under a 100 ps supply ramp, as a chip powers up. The replica bias then takes about 1.5 ns to come up at tt, after which the initial conditions on the ring have decayed. At ss it took about 3 ns, and a kick at 1.2 ns died away, so the ring started by itself only at 3.5 ns and the first frequency window, which then ended at 3.6 ns, saw no edge. A 20 uA, 20 ps current kick between ph0 and ph8 at 3.0 ns now starts the ring the same way in every run. At tt the ring period settles within 0.1% by about 3.5 ns and then drifts by about 0.6% over the next 6 ns while the band-bank inner nodes settle through their 200 kohm resistors. The first frequency window ends at 6 ns, and the closed loop takes its first reference edge after 6 ns and tracks the rest of the drift.

## Stiff node on an unloaded phase output

With the 16 phase paths driving only the 0.43 fF clock pin of a sampler, the transient stopped at about 1.5 ns with "timestep too small" on an unrelated node, at the same time with trap, gear, larger gmin or a shunt resistance. Replacing the gate by a resistor moved the stop later, and loading each phase output with 2 fF, or a 1-fin buffer, removed it. The 4-fin buffer driving almost no capacitance gives an edge far below a picosecond, and the solver failed on it. The failing device itself was not identified.

The benches now give each phase output 1 fF of route to its sampler, which a real receiver has in any case, and the runs complete.

## Solver stalls

Even with these loads, runs stall now and then with "timestep too small" at a 5 ps maximum step. At ff every run stalled about 0.65 ns into the power-up, while the clock converters sit near their trip points and the TSPC prescaler and retimer nodes switch on slow clocks. Removing any one block (phase paths, converters, divider with prescaler and retimer, samplers) only moved the stall, and trap or gear, a larger gmin, a shunt resistance, KLU, no bypass and looser tolerances did not remove it. The same deck ran through at a 2 ps maximum step. A tt closed-loop run also stalled once later in the run and completed at 4 ps.

The benches rerun a stalled transient at 3 ps and then 2 ps, keep the log of each stalled attempt, and print the number of reruns as `stalls`. A stall at 2 ps fails the bench. The ff code search at 2 ps took about 40 s of CPU per simulated nanosecond, against 25 to 35 s at 5 ps for the same deck at tt.

In the sign-off run the ff loop stalled in its power-up at 5 ps and then at 14.8 ns at both 3 and 2 ps, so that later stall follows the circuit state and not the step. It is not yet understood, and the ff loop rows are open.
