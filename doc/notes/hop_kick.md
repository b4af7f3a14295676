# Band hop kicked the ring by up to 56 ps

The hop_kick bench (schematic, every DCO load) moves the band and the fine code together at one edge, as band_hop does, and compares the ring phase one reference period later with the phase it would have had at the frequency before the hop. The worst kick is 53.3 ps at tt, 56.3 ps at ss and 21.3 ps at ff, against 10 ps. The band step is 30.4, 49.9 and 21.7 LSB, which leaves a hysteresis of 16.0, -3.6 and 25.1 LSB against 8. The tt figures come from the bench run outside signoff on the benches/header.sh tt header, and the ss and ff figures from signoff sim.

| Corner | Hop | Codes | Kick (ps) | Driver skew (ps) |
|---|---|---|---|---|
| tt | up | band 2 to 1, code 56 to 24 | -53.3 | 7.7 |
| tt | down | band 2 to 3, code 7 to 38 | +21.2 | 2.6 |
| ss | up | band 2 to 1, code 56 to 5 | -56.3 | 8.5 |
| ss | down | band 2 to 3, code 7 to 59 | -21.0 | 2.7 |
| ff | up | band 7 to 6, code 56 to 33 | -6.2 | 4.3 |
| ff | down | band 7 to 8, code 7 to 29 | -21.3 | 13.0 |

A negative kick is a ring that runs early.

## Cause

The kick has three sources, separated in the traces of phase error against time after the hop.

The landing code of a hop to the faster band is short. band_search measures the band step toward the slower neighbour only, and band_hop reuses it for a hop up. The period of the ring is close to linear in the band code, so the relative step grows toward the faster bands, and at tt the step from band 2 to band 1 is about 4 LSB larger than that from band 2 to band 3. The ring then runs about 1% fast for the whole period. Rerun at tt with the landing code 4 LSB lower (20 instead of 24), the kick of the hop up fell from 53.3 to 23.4 ps.

The fine step reaches the ring late. The new code moves vbp through the 200 ps filter, and the replica amplifier then pulls vbn over a few nanoseconds, so vbp overshoots and creeps back. Meanwhile the ring runs on the new band with part of the old fine code. With the landing code corrected at tt this leaves a plateau of about -22 ps from 0.6 ns on, which is 7% of frequency for roughly 0.3 ns. At ss the replica loop is slower, and the error of the hop up keeps growing to -57 ps at 3.3 ns.

The band nets add their own error where many band bits change at once. From band 7 to band 8 at ff all four bits switch, and the outputs of the code drivers cross mid-supply 13 ps apart, so for a moment the ring sees a much faster band (-9.4 ps within 54 ps). Over the next 2 ns the error grows to -25.6 ps although the fine path should pull it the other way. This points to the switched capacitors settling through their 200 kOhm bias resistors (time constants of 0.6 to 5 ns), which no run has isolated yet. A hop with a single band bit (band 2 to 1 at tt) shows neither effect. The error grows at the full band step for the first 170 ps (11.6 ps against 11.8 ps for 7% of 169 ps).

At ss the band step of 49.9 LSB also puts both landing codes past the opposite threshold (5 and 59), so band_hop would refuse both hops and the loop would saturate at the end of the fine range.

With the landing code corrected and the band bits delayed 200 ps behind the fine bits (stimulus skew in a copy of the bench at tt), the kick of the hop up fell to -9.3 ps, still settling toward about -6 ps. At ss the hop up at its own landing code (5) with the band bits delayed 800 ps gave -2.0 ps, with a peak of +12.8 ps near 1 ns. A fixed delay cannot serve every corner, because the lag of the fine path is about 0.3 ns at tt and close to 0.8 ns at ss.

## Fix

Not fixed, because the repairs lie outside the bench. The changes that the runs point to are these:

- band_search also counts the faster neighbour at mid code, and band_hop uses the step toward the band it moves to, which removes about 30 ps at tt.
- The band bits reach the bank through a delay that tracks the fine path, or the replica loop is made fast enough to settle within about 100 ps. A 200 ps delay brings tt to 9.3 ps and an 800 ps delay brings ss to 2.0 ps.
- The band code steps through one bit at a time when it carries over several bits, or the band drivers are matched so that the bits switch together, and the bias resistors of the bank are lowered so its capacitors settle within the first nanosecond.
- The fine span is widened against the band step at ss, or the band step is narrowed, so the step stays under 40 LSB and keeps 8 LSB of hysteresis.

