# Ring stage mismatch

The untrimmed main phases are placed by the four ring stages alone, so every stage must give the same delay within about 1 ps sigma of one spacing (the ring line of the spacing budget) with a 15 mV threshold draw on each of its transistors.

## Cause

In the symmetric-load stage of commit f4ed92a the loads ran at about 0.3 V source-gate and the tail near threshold (vbn 0.31 V at tt), where one 15 mV draw moves a device's current by tens of percent. A stage's low level is where the diode carries the tail current less the control device's current. A draw on the diode shifts that level one for one, a draw on the control device shifts it by its transconductance over the diode's (about 1.5 with 36 against 24 fins), and a draw on the tail moves the current that the diode must carry. With the ring group drawn, the spacing bench at tt gave a fallback sigma of 2.46 ps and a worst spacing error of 7.94 ps (doc/spacing_sources.md).

## Degenerated stage, not in the tree

The stage below was built and measured, but it is not in the tree, because it lost the band overlap at ss (see the last section). The delay cell, replica bias and sub-cell loads of commit f4ed92a stay, and spacing_fallback stays open with the attempts below.

Each control device sat on its own 600 ohm source resistor, and the tail on 200 ohm. Both are ideal resistors, so they take no draw, and the degeneration makes a draw on the device move its current less. The diode was left bare. At a given current its draw shifts the low level one for one whatever is in series, and a series drop would only push the low level further into the ss headroom. The input pair was widened from 40 to 78 fins to lift the tail node by about 50 mV (its gates are small next to the band bank's fixed load), and the tail from 48 to 84 fins to keep vbn low at ss.

The replica bias copied the new stage. Its mirror was split into a bare 11-fin diode and a 17-fin diode on 1271 ohm, so that at its low level a stage load copies the pair at 2.14 times as before. The replica half cell kept one sixth of a stage: the control device on 3600 ohm, a 13-fin input device, and a 14-fin tail on 1200 ohm. The sub cell's loads and tails run at 7/12 of a ring cell's current under the same vbp and vbn, so their control devices sat on 1029 ohm and their tails had 49 fins over 343 ohm, to hold the current ratio.

## Limit of the method

The fine code tunes the ring through the same current that a tail draw moves, and through vbp on the same control devices that the degeneration makes stiff. Any step that makes a stage's delay less sensitive to its own current and control device therefore also shrinks the fine span. The stage of commit 9a48baf (controls on 1200 ohm, tail 84 fins on 400 ohm) brought the ring's fallback sigma to 1.29 ps, but the oscillator bench gave a fine span of 8.9% and a band overlap of -10.8% at tt, and -156.6% at ss with a span of 2.8% (commit 9a48baf, schematic, 538 and 429 CPU s). At ss the 400 ohm tail ran into triode, vbn reached the amplifier's limit near 0.61 V, and the ring current no longer followed the fine code. The values above were chosen to keep the span near that of commit f4ed92a on the sweep deck below (14.7% at tt on band 3 and 12.7% at ss on band 0, against 13.7% and 11.0%), and the oscillator bench at tt gave a span of 13.89% and an overlap of 38.6% with them.

## Attempts

Each figure is from the schematic, made by `benches/spacing_sources.py --groups ring --jobs 1 --no-nominal` at tt over seeds 1 to 8 with the ring group drawn alone. Sigma is the RMS of the 64 fallback spacing errors in the run's spacings.csv.

| Stage | Fallback error (ps) | Fallback sigma (ps) | Trimmed error (ps) | Trimmed sigma (ps) | Seeds off target | CPU (s) |
|---|---|---|---|---|---|---|
| Commit f4ed92a (doc/spacing_sources.md) | 7.94 | 2.46 | 12.20 | 3.08 | 1 | 1639 |
| Controls on 1200 ohm, tail 60 fins on 200 ohm | 3.92 | 1.48 | 3.60 | 1.43 | 4 | 1427 |
| Controls on 1200 ohm, tail 84 fins on 400 ohm, pair 78 fins (commit 9a48baf) | 3.66 | 1.29 | 3.69 | 1.52 | 3 | 1476 |
| As above with 36-fin diodes | 4.12 | 1.51 | 5.26 | 2.11 | 3 | 1411 |
| Controls on 600 ohm, tail 84 fins on 200 ohm, pair 78 fins (commit 1f0aec3) | 5.54 | 1.82 | 5.16 | 2.03 | 2 | 1390 |

The first three stages shrink the fine span as described above. The last one takes the ring's fallback sigma from 2.46 to 1.82 ps and its worst fallback error from 7.94 to 5.54 ps. The ring line of 1.0 ps is not met.

A faster deck was used for the sweeps: the dco at band 3 and fine 32 with the bench's draws on the delay cells and band banks (seeds 1 to 16, the replica bias left undrawn), a sub-cell input and a clock converter on every ring node, and the eight main phases read at the converters. On that deck the stage of commit f4ed92a gave 2.23 ps and split into tails 1.15 ps, controls 1.12, diodes 1.01 and input pairs 0.47 (seeds 1 to 8 for the split). With the controls on 1200 ohm and the tail on 200 ohm the controls fell to 0.27 ps, but the tails rose to 1.09 and the diodes stayed at 0.63. Once the control device is degenerated, the diode alone takes up any change of the tail current, so the tail matters more. Resistors on the diodes (150 to 600 ohm) and a tail of two devices in series gave no gain on the same deck. The stage of commit 1f0aec3 gave 1.90 ps there.

## Band overlap at ss

The stage of commit 1f0aec3 still narrows the fine span at ss. The oscillator bench (schematic, cells of commit 1f0aec3) gave a span of 13.89% and an overlap of 38.6% at tt and 15.28% and 37.0% at ff, but at ss a span of 9.30% on band 2 and a band overlap of 4.68%, below the 10% of the range row (45.1, 37.1 and 48.5% with the cells of commit f4ed92a). The sweep deck showed no loss at ss on band 0, so the cause on the middle bands has not been found. A fine DAC with a larger base current (about 275 in place of 296 fins on its base device, an estimate not simulated) might restore the span, unless vbn saturates there as it did with the 400 ohm tail. The supply pushing at the ss_rc_low crossing also rose from 0.183 to 0.654%/% on band 13 (`benches/at_crossing.sh pushing ss_rc_low`, schematic, 21 CPU s).

The commits 9a48baf and 1f0aec3 named here are in the history through merge 55f9949, which kept the tree's cells, so each stage can be checked out there; the values above give each stage in full.
