# Band hop kicks the ring past 10 ps

The hop_kick bench (schematic, every DCO load) moves the band and the fine code together at one edge, as band_hop does, and compares the ring phase one reference period later with the phase it would have had at the frequency before the hop. With the vdd-independent fine DAC and the faster replica bias of commit 89ca313, the worst kick is 40.2 ps at tt, 24.0 ps at ss and 24.1 ps at ff, against 10 ps. The band step is 30.9, 38.3 and 24.3 LSB, which leaves a hysteresis of 15.6, 8.1 and 22.5 LSB against 8. All figures come from `signoff sim signoff/hanvern.toml hop_kick` at each corner on that tree. The ff run was repeated once the bench started its stall ladder at 3 ps and gave the same figures with two stalled transients instead of four.

The bench now runs both hops in one deck after one power-up, and three decks a corner simulate 35.2 ns in place of four decks and 43.8 ns. Runs of that bench outside the sign-off run gave the same worst kicks (40.2, 24.0 and 24.1 ps at tt, ss and ff) and hysteresis (15.7, 8.1 and 22.5 LSB), with one count more of band step at tt. The kick of the ss hop down moved from 10.7 to 9.9 ps, because the hop down now comes 14.3 ns into the run instead of 7.5 ns and its fit holds less of the power-up drift. The ff runs start at 2 ps, where the 3 ps start stalled in all three decks.

The band probes were then replaced by a start band for each corner (2, 1 and 5 at tt, ss and ff, the band that held 4.0 GHz at mid code in the runs above), and a step run that misses moves along the period line of its band and the slower neighbour. Two decks a corner now simulate 28.2 ns. With chgtol=1e-16 in the spice options, that bench gave worst kicks of 40.31, 24.18 and 24.15 ps and hysteresis of 15.69, 8.00 and 22.56 LSB at tt, ss and ff (`signoff sim signoff/hanvern.toml hop_kick` on commit 6a02dc9, schematic), each step run holding the target on its start band. Both ff decks stalled at 3 ps on the band nets, the step run 0.7 ns and the hop deck 5.5 ns in, so ff still starts at 2 ps.

| Corner | Hop | Codes | Kick (ps) | Residual (ppm) | Driver skew (ps) |
|---|---|---|---|---|---|
| tt | up | band 2 to 1, code 56 to 24 | -40.2 | +6657 | 3.3 |
| tt | down | band 2 to 3, code 7 to 38 | +8.7 | +79 | 1.8 |
| ss | up | band 1 to 0, code 56 to 16 | -24.0 | +1623 | 2.4 |
| ss | down | band 1 to 2, code 7 to 46 | +10.7 | -343 | 2.9 |
| ff | up | band 5 to 4, code 56 to 31 | -24.1 | +4081 | 2.9 |
| ff | down | band 5 to 6, code 7 to 31 | +5.1 | -63 | 2.7 |

A negative kick is a ring that runs early. The residual is the frequency over the last nanosecond of the period against that before the hop.

## Cause

Two sources remain, and they separate in the traces of phase error against time after the hop.

The fine step still trails the band. The band capacitors switch at once, while the new fine code passes the vbp filter and the replica amplifier, so the error moves by about 13 ps for the hops up and by 8 to 9 ps for the hops down within the first 250 to 400 ps at tt and ss, and by 9 and 5 ps at ff. It changes slowly after that, so the fine path has settled within about 0.7 ns. With the divider-referenced DAC the error of the ss hop up was still growing at 3.3 ns.

The hop up lands short. band_search measures the band step toward the slower neighbour only, and band_hop reuses it for a hop up, while the relative band step grows toward the faster bands. At tt the ring is still 0.67% fast at the end of the period, about 3.3 codes at the fine gain of band 2, and this drift makes up about 24 ps of the 40.2. At ss the ring is 0.16% fast (about 1 code) and at ff 0.41% fast (about 1.9 codes, 15 ps of the 24.1).

The ff hops change one and two band bits with the code drivers 2.9 and 2.7 ps apart, and show no glitch of the kind that the four-bit hop from band 7 to band 8 gave with the divider-referenced DAC.

## Hysteresis

The hysteresis is met at every corner, but at ss only by 0.12 codes, on the hop up from band 1 to band 0, which is the largest relative step of the binary bank. The bench takes the landing code from the step that band_hop uses. A hop up that lands where the ring keeps its frequency would land about 3.3, 1.0 and 1.9 codes lower at tt, ss and ff, as the residuals above show, which leaves about 12.3, 7.1 and 20.6 codes. This is an estimate from the residual, not a run. The landing fix below therefore takes the ss row under 8 codes unless the band step at ss is narrowed at the same time, for example by the thermometer bank of the design review (section "Review of the calibrated loop", R16).

## Runs with the divider-referenced DAC

Before commit 89ca313 the fine DAC took its reference from a divider of vdd. The worst kick was then 53.3 ps at tt, 56.3 ps at ss and 21.3 ps at ff, the band step 30.4, 49.9 and 21.7 LSB and the hysteresis 16.0, -3.6 and 25.1 LSB. The tt figures come from the bench run outside signoff on the benches/header.sh tt header, and the ss and ff figures from signoff sim.

| Corner | Hop | Codes | Kick (ps) | Driver skew (ps) |
|---|---|---|---|---|
| tt | up | band 2 to 1, code 56 to 24 | -53.3 | 7.7 |
| tt | down | band 2 to 3, code 7 to 38 | +21.2 | 2.6 |
| ss | up | band 2 to 1, code 56 to 5 | -56.3 | 8.5 |
| ss | down | band 2 to 3, code 7 to 59 | -21.0 | 2.7 |
| ff | up | band 7 to 6, code 56 to 33 | -6.2 | 4.3 |
| ff | down | band 7 to 8, code 7 to 29 | -21.3 | 13.0 |

Rerun at tt with the landing code 4 LSB lower (20 instead of 24), the kick of the hop up fell from 53.3 to 23.4 ps. With the landing code corrected, the error settled on a plateau of about -22 ps from 0.6 ns on, which is 7% of frequency for roughly 0.3 ns. At ss the replica loop was slower, and the error of the hop up kept growing to -57 ps at 3.3 ns.

From band 7 to band 8 at ff all four band bits switched, and the outputs of the code drivers crossed mid-supply 13 ps apart, so for a moment the ring saw a much faster band (-9.4 ps within 54 ps). Over the next 2 ns the error grew to -25.6 ps although the fine path should have pulled it the other way. This points to the switched capacitors settling through their 200 kOhm bias resistors (time constants of 0.6 to 5 ns), which no run has isolated yet. A hop with a single band bit (band 2 to 1 at tt) showed neither effect.

At ss the band step of 49.9 LSB put both landing codes past the opposite threshold (5 and 59), so band_hop would have refused both hops and the loop would have saturated at the end of the fine range.

With the landing code corrected and the band bits delayed 200 ps behind the fine bits (stimulus skew in a copy of the bench at tt), the kick of the hop up fell to -9.3 ps, still settling toward about -6 ps. At ss the hop up at its own landing code (5) with the band bits delayed 800 ps gave -2.0 ps, with a peak of +12.8 ps near 1 ns. A fixed delay could not serve every corner, because the lag of the fine path was about 0.3 ns at tt and close to 0.8 ns at ss.

## Fix

Not fixed, because the repairs lie outside the bench. The changes that the runs point to are these:

- band_search also counts the faster neighbour at mid code, and band_hop uses the step toward the band it moves to. This removes most of the drift of the hop up (about 24 ps at tt) and costs about 1 code of hysteresis at ss.
- The band bits reach the bank through a delay that tracks the fine path, or the fine path is made as fast as the band switch. With the faster replica bias the lag is down to about 0.25 ns, which still leaves 8 to 13 ps.
- The band code steps through one bit at a time when it carries over several bits, or a thermometer bank removes the multi-bit change, and the bias resistors of the bank are lowered so its capacitors settle within the first nanosecond.
- The band step at ss is narrowed, so the landing fix keeps 8 codes of hysteresis.
