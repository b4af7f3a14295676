# Power-up of the whole core

## No operating point

With the divider, prescaler, retimer and sense-amplifier latches in the deck, ngspice found no DC operating point for the whole core: gmin stepping, source stepping and the transient operating point all failed after about three minutes. The TSPC nodes have no DC solution, and the latches are bistable.

The closed-loop and oscillator benches therefore start with `uic` under a 100 ps supply ramp, as a chip powers up. The replica bias then takes about 1.5 ns to come up, after which the initial conditions on the ring have decayed, so a 20 uA, 20 ps current kick between ph0 and ph8 at 1.2 ns starts the ring the same way in every run. The ring period settles within 0.1% by about 3.5 ns at tt and then drifts by about 0.6% over the next 6 ns while the band-bank inner nodes settle through their 200 kohm resistors. Frequency windows start after 3.6 ns, and the closed loop takes its first reference edge after 5 ns and tracks the rest of the drift.

## Stiff node on an unloaded phase output

With the 16 phase paths driving only the 0.43 fF clock pin of a sampler, the transient stopped at about 1.5 ns with "timestep too small" on an unrelated node, at the same time with trap, gear, larger gmin or a shunt resistance. Replacing the gate by a resistor moved the stop later, and loading each phase output with 2 fF, or a 1-fin buffer, removed it. The 4-fin buffer driving almost no capacitance gives an edge far below a picosecond, and the solver failed on it. The failing device itself was not identified.

The benches now give each phase output 1 fF of route to its sampler, which a real receiver has in any case, and the runs complete.
