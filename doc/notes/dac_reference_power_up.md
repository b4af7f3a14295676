# Fine DAC reference at power-up, its clock and the supply

## Failure

The switched-capacitor reference of the fine DAC (doc/notes/dac_reference_law.md) met every row of the crossing bench, whose decks start from an operating point. The decks that start from zero under a 100 ps supply ramp with uic (the stepped frequency decks, and the loop, hop_kick, power, model and spacing decks) read the ring far from its settled frequency, and the model bench stopped at tt, ss and ff in its band table (whole run of commit b5939a2). The ff oscillator table also stalled at 6.5 ns, a falling edge of the reference clock, at its 2 ps step.

## Cause

The gates of the swing replica and the steered sink (quiet_gate) and of the rep branch (rep_gate) sat behind 20 kohm filters from source_gate and bias, with 400 and 200 fF. Under uic those capacitors start at zero, and the supply ramp couples rep_gate up through the gate capacitance of its 175 fins. The filter resistors then carry the capacitors' charge into source_gate and bias for several of their 4 to 8 ns time constants, and bias carries only a few microamps, so the ring ran far off. On the ring deck at tt, band 0, fine 0, with hold, smooth and tune preset, the ring read 7.99 GHz over 1 to 2 ns and 5.02 GHz over 15 to 16 ns against 4.48 GHz from an operating point. With quiet_gate and rep_gate preset as well, it read 4.16 GHz over 1 to 2 ns and 4.42 GHz over 15 to 16 ns, since the ramp moved rep_gate 14 mV off its preset (own runs, schematic, scratch decks not kept).

The stall at 6.5 ns followed the clock's falling edge: with the clock 0.2 ns later the ff table stalled at 6.7 ns, and with 40 ps source edges in place of 15 ps it ran through (own runs of the first 9 ns of the table deck at 2 ps, schematic).

## Fix

quiet_gate and rep_gate are now diode nodes of their own branches: a one-eighth copy of the source_gate branch from bias, and a copy of the tune stack with its mirror-gate stack. They settle with the mirrors they copy, so only hold, smooth and tune are slow. On the same ring deck under uic the ring read 4.480 to 4.483 GHz from 2 ns on, against 4.480 GHz from the operating point (own runs, schematic).

Hold, smooth and tune still settle over about a microsecond, so each deck starts them from benches/dac_presets.json, which benches/dac_presets.py writes from runs of the reference alone at every condition a bench uses (`make dac_presets`). A bench stops when the table was made for other reference netlists. The decks' reference clock has 40 ps source edges.

## Drift in the loop bench

With those fixes the first whole run of the tree (`bash .ci/run` on a clean clone of commit 9bf6ec2, schematic) stopped the tt loop bench ("transistor cycles: the error went from +11.0 to -32.4 ps") and gave phase_step_error_pct 40.6 at ss, with the ring drifting -2.6 and -3.9 ps a reference cycle in the held cycles at tt and ss (preset_drift_ps). The sink was then steered into hold for the high phase of the clock only, so the current went as 1/duty, and the loop deck clocked the DAC from the core's reference buffer, whose load is the TDC, while the presets came from a buffer that drives the DAC alone. A few picoseconds of difference in the switching window is a few tenths of a percent of current, so the reference crept away from its presets through the compared cycles.

The sink now draws from hold all the time (4 fins in place of 8), so the charge balance does not follow the duty cycle. Hold then runs down while the clock is stopped, and the loop bench holds its reference for 7 to 11.5 ns before the compared cycles, so the DAC takes its clock on a core port of its own (dac_ref), which every deck drives from the start through the same source, pin and buffer as the preset runs.

The whole run of that tree (commit 7909a97) still stopped the loop bench at every corner: at tt "the error went from +22.9 to +48.6 ps" with the ring drifting +2.9 ps a reference cycle, at ss from +18.0 to +31.9 ps (-2.0 ps a cycle), and at ff the TDC saturated in the third cycle. comparator_sense at ff failed at its operating point. The supply ramp under uic kicks tune through the gate capacitance of the devices on it: on the ring deck at tt tune read 0.05 mV over its preset at 1 to 2 ns and came back over tens of nanoseconds, and the ring with it (own run, schematic). The loop bench compares ten transistor cycles with the model, and a few hundredths of a millivolt on tune is a few tenths of a picosecond a cycle.

The benches now hold hold, smooth and tune at their presets through the power-up with ideal switches (deck.dac_conditions), opened 0.1 ns before the second rising clock edge, the phase at which the preset runs read them. With them the tt loop bench gave a lock spread of 2.473 ps from a start 40.37 ps out, 10.82% against the model and a drift of 0.436 ps a cycle, and comparator_sense at ff met its row (own runs on commit 7909a97 with the switches, schematic).

## Supply pushing

In the same whole run pushing at ff was 0.515% of f for 1% of vdd against 0.5 (0.377 with the former reference). Of it, the DAC current rose 0.17% for 1% of vdd (the pushing bench's ring deck at ff, band 2, fine 32, with a probe on the DAC output, own run), and in the reference alone at ff the steered sink's drain, which swung to vdd in the low phase and carried its charge into hold at each rising edge, made up about a third of that (0.11%/% with it dumped into rep instead; own runs of the reference alone over 480 ns, schematic, decks not kept). With the sink on hold all the time that node is gone, and pushing was 0.472, 0.356 and 0.197%/% at ff, ss and tt (own runs of the pushing bench on commit 4837dcc, schematic).

## Band of the sub_line bench

With the new reference the ff ring runs slower than with the former one, and band 3 now holds 4.0 GHz at every corner (oscillator bench). The sub_line bench still took band 6 at ff as its 4.0 GHz band, and in the whole run of commit 9bf6ec2 its step sweep there failed with "2 source edges between 1.5e-09 and 2.4e-09 s". It now takes band 3 at every corner, as does comparator_sense, which reads the same constant; both met their rows at ff in the whole run of commit 363ef2f (schematic).

