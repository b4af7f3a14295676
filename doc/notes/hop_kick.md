# Band hop kicks the ring past 10 ps

The hop_kick bench (schematic, every DCO load) moves the band and the fine code together at one edge, as band_hop does, and compares the ring phase one reference period later with the phase it would have had at the frequency before the hop. It counts the band of 4.0 GHz at fine 16 and 48 and both neighbours at fine 32 as band_search does, and lands the hop up from code 58 and the hop down from code 5 with the step toward the band moved to. The worst kick is 18.21 ps at tt, 19.65 ps at ss and 16.40 ps at ff, against 10 ps, and the hysteresis is 16.88, 11.06 and 18.69 LSB against 8 (`signoff sim signoff/hanvern.toml hop_kick` at each corner on commit 67ec540). The three decks of a corner simulate 37.0 ns.

| Corner | Hop | Codes | Kick (ps) | Residual (ppm) | Driver skew (ps) |
|---|---|---|---|---|---|
| tt | up | band 2 to 1, code 58 to 23 | -18.2 | +903 | 5.2 |
| tt | down | band 2 to 3, code 5 to 36 | +7.6 | +383 | 1.8 |
| ss | up | band 2 to 1, code 58 to 17 | -19.7 | -794 | 5.4 |
| ss | down | band 2 to 3, code 5 to 41 | +12.3 | +185 | 1.6 |
| ff | up | band 2 to 1, code 58 to 25 | -16.4 | +1160 | 4.8 |
| ff | down | band 2 to 3, code 5 to 35 | +4.7 | +1024 | 1.6 |

A negative kick is a ring that runs early. The residual is the frequency over the last nanosecond of the period against that before the hop. The band steps are 30.75, 35.88 and 29.44 LSB toward the slower band and 35.88, 42.12 and 33.94 LSB toward the faster one.

## Cause

The fine step trails the band. The band capacitors switch at once, while the new fine code passes the vbp filter and the replica amplifier, so the error moves by about 13 ps for the hops up and by 8 to 9 ps for the hops down within the first 250 to 400 ps (runs of commit 89ca313 at tt and ss; 9 and 5 ps at ff). It changes slowly after that, so the fine path has settled within about 0.7 ns.

A hop lands on a whole code in the bench, up to half a code off the landing that band_hop computes in sixteenths, which leaves residuals of up to about 0.1% (4 ps a period).

With one step for both hops, measured toward the slower band, the worst kicks were 40.4, 44.1 and 31.9 ps at tt, ss and ff (whole run of commit 363ef2f), and in runs of commit 89ca313 the hop up landed about 3.3, 1.0 and 1.9 codes short. The step toward the faster band is 15 to 17% larger at every corner.

## Hysteresis

The step toward the faster band sets the hysteresis of the hop up. From the thresholds of 56 and 8 it left 7.19 codes at ss (own run of the bench with those thresholds), since the step from band 2 to band 1 is 42.1 codes there. band_hop therefore hops at 58 and below 6, which gives 11.06 codes at ss, about 4 codes more than the former thresholds at every corner.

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

The landing step toward the band moved to is built (band_search and band_hop). The changes still open are these:

- The band bits reach the bank through a delay that tracks the fine path, or the fine path is made as fast as the band switch. With the faster replica bias the lag is down to about 0.25 ns, which still leaves 8 to 13 ps.
- The band code steps through one bit at a time when it carries over several bits, or a thermometer bank removes the multi-bit change, and the bias resistors of the bank are lowered so its capacitors settle within the first nanosecond.
