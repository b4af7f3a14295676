# Band and trim switches on slvt

The band and trim banks switch a series pair of capacitors across the output pair, with the inner nodes held at vss through 200 kohm. While a bit is off, each inner node follows about 90% of its output's swing through the coupling capacitor, so it swings about 0.13 V below and above vss with the gate at 0 V. With slvt switches the off device conducted about 1.7 nA at 0.13 V, so the off bits loaded the ring slightly and nonlinearly, and the oscillator transient at band 0 and fine code 0 stopped at 1.4 ns with "timestep too small" reported on the band0 gate net.

The switches are now rvt. The off current at 0.13 V falls to 12 pA, the on resistance rises by 18% (2.9 kohm for 2 fins), and the same deck runs through. Small changes of that deck (no start kick, another fine or band code) also ran with slvt, so the stall is a sensitive numerical event rather than a clear fault, and rvt is kept for its firmer off state.
