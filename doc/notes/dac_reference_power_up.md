# Fine DAC reference at power-up

## Failure

The switched-capacitor reference of the fine DAC (doc/notes/dac_reference_law.md) met every row of the crossing bench, whose decks start from an operating point. The decks that start from zero under a 100 ps supply ramp with uic (the stepped frequency decks, and the loop, hop_kick, power, model and spacing decks) read the ring far from its settled frequency, and the model bench stopped at tt, ss and ff in its band table (whole run of commit b5939a2). The ff oscillator table also stalled at 6.5 ns, a falling edge of the reference clock, at its 2 ps step.

## Cause

The gates of the swing replica and the steered sink (quiet_gate) and of the rep branch (rep_gate) sat behind 20 kohm filters from source_gate and bias, with 400 and 200 fF. Under uic those capacitors start at zero, and the supply ramp couples rep_gate up through the gate capacitance of its 175 fins. The filter resistors then carry the capacitors' charge into source_gate and bias for several of their 4 to 8 ns time constants, and bias carries only a few microamps, so the ring ran far off. On the ring deck at tt, band 0, fine 0, with hold, smooth and tune preset, the ring read 7.99 GHz over 1 to 2 ns and 5.02 GHz over 15 to 16 ns against 4.48 GHz from an operating point. With quiet_gate and rep_gate preset as well, it read 4.16 GHz over 1 to 2 ns and 4.42 GHz over 15 to 16 ns, since the ramp moved rep_gate 14 mV off its preset (own runs, schematic, scratch decks not kept).

The stall at 6.5 ns followed the clock's falling edge: with the clock 0.2 ns later the ff table stalled at 6.7 ns, and with 40 ps source edges in place of 15 ps it ran through (own runs of the first 9 ns of the table deck at 2 ps, schematic).

## Fix

quiet_gate and rep_gate are now diode nodes of their own branches: a one-eighth copy of the source_gate branch from bias, and a copy of the tune stack with its mirror-gate stack. They settle with the mirrors they copy, so only hold, smooth and tune are slow. On the same ring deck under uic the ring read 4.480 to 4.483 GHz from 2 ns on, against 4.480 GHz from the operating point (own runs, schematic).

Hold, smooth and tune still settle over about a microsecond, so each deck starts them from benches/dac_presets.json, which benches/dac_presets.py writes from runs of the reference alone at every condition a bench uses (`make dac_presets`). A bench stops when the table was made for other reference netlists. The decks' reference clock has 40 ps source edges.
