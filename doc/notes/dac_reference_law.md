# Fine DAC reference law over supply, temperature and passives

The DCO missed part of 3.0 to 4.0 GHz at every row of the crossing bench (crossing bench, own run on commit a9accb1, schematic): band 0 at fine 63 gave 3.931 GHz with typical silicon at 0.665 V and -40 C, 2.817 GHz at ss_cold and 3.146 GHz at ff_rc_high, and band 15 at fine 0 gave 4.109 GHz at ff_hot, 4.175 GHz with fast silicon at 0.735 V and 125 C with passives at 0.8, and 3.465 GHz at ss_rc_low.

## Cause

The fine DAC's reference sets its current from the gate voltage difference of two devices in weak inversion across Rdegen, so the current goes about as T/rscale. The ring's load is mostly the ideal band-bank and wire capacitors, which scale with cscale, and its swing is the source-gate voltage of the replica bias diode (Nmirror) at the DAC current. The ring frequency therefore follows the absolute temperature, and falls as 1/(rscale*cscale) with the passives. At one condition the band bank and the fine DAC cover about 2.5 to 1, which cannot take a spread of that size.

## What the current must follow

A copy of the crossing bench's ring deck with an ideal DC sink on ctl in place of the fine DAC was run at 21 conditions: TT, SS and FF at 0.665 and 0.735 V and -40 and 125 C, with passives at 0.8 and 1.2 for SS and FF and at 1.0 for TT, and TT at 0.70 V and 25 C. Bands 0 and 15 were run at 100 and 250 uA each, with a third current at four points (90 runs of 6 ns, 687 CPU seconds, own runs, schematic; the study deck is not kept in the tree). The deck reproduces the crossing bench to 0.4% (2.828 against 2.817 GHz at ss_cold, 4.107 against 4.109 GHz at ff_hot, with the present DAC currents).

Over every condition and both currents, f*cscale*Vsw/I stays within 8.4 to 11.1 GHz V/mA on band 0 and 3.9 to 4.9 on band 15, with Vsw = vdd - v(ctl). A current that follows cscale*Vsw therefore holds the ring's band extremes nearly fixed. The table applies four laws for the fine-0 current to the measured f(I), with fine 63 at 1.2 times fine 0 and each law scaled to the present 150.9 uA at TT, 0.70 V and 25 C. The margin is top/4.0 - 1 or 3.0/bottom - 1.

| Law of the fine-0 current | Every condition covered | Lowest top (GHz) and its condition | Highest bottom (GHz) and its condition |
|---|---|---|---|
| T/rscale (the present reference) | no | 2.853 (-28.7%), SS 0.665 V -40 C 1.2 | 4.136 (-27.5%), FF 0.735 V 125 C 0.8 |
| cscale*Vsw (capacitor switched at the reference across a swing replica) | yes | 4.871 (+21.8%), SS and FF 0.665 V -40 C 0.8 | 2.481 (+20.9%), FF 0.735 V 125 C 0.8 |
| cscale (capacitor switched across a fixed voltage) | yes | 4.482 (+12.1%), SS 0.735 V -40 C 1.2 | 2.824 (+6.2%), FF 0.735 V 125 C 0.8 |
| Vsw/rscale (resistor across a swing replica) | no | 3.617 (-9.6%), FF 0.665 V -40 C 1.2 | 3.222 (-6.9%), FF 0.735 V 125 C 0.8 |

The fine span on band 0 ranges from 8.5% of f (FF, 0.735 V, 125 C) to 14.9% over the conditions. Only bands 0 and 15 were run, so the overlap of adjacent bands is not checked by this study.

## Fix

The DAC current is to be set by a capacitor switched at the 250 MHz reference, sampled across a replica of Nmirror at its current density, which is the second route of finding R16 with the swing taken in. No resistor-set or threshold-set current covers the passives' spread, as the last row shows.

## Switched-capacitor reference

analog/fine_dac.sp now sets its current by charge balance on the node hold. In each reference cycle two 12.1 fF capacitors, sampled across a 2-fin copy of Nmirror carrying 21/296 of the base current, dump their charge into hold, one after each clock edge, while an 8-fin copy of the base draws from hold during the high phase. The balance holds the steered copy at about 2*C*f*Vsw over the duty cycle of the reference, and the base current at 296/8 times that, and hold reaches the mirror gate through a 40 kohm, 250 fF filter and a switch that closes in phase 1 only, so the current holds when the clock stops low. Everything below the mirror gate (copy branch, source_gate, output cascode, base and binary units) is as before. The current scales with the inverse of the reference duty cycle, so the reference pin must hold its duty within the share of the range margin it may take.

The reference settles with a time constant near 70 ns at tt and in 0.5 to 1.4 us from a cold start. Every deck that holds the DCO therefore starts hold, smooth and tune from presets, which Corner.dac_presets in benches/deck.py finds once a bench and corner from benches/dac_preset.sp: the reference alone at code 0 into the replica bias, run for 320 ns from a guess by process and temperature and extrapolated from three samples of its last half, with a second run of 200 ns when tune still moved by more than 0.2 mV. The clock reaches the DCO as the core's ref_clk, and decks without the core take a 250 MHz source through 200 ohm, 5 fF and the reference buffer (deck.dac_clock).

With this reference the crossing bench met all six of its rows (own run of the bench with the cell of commit 1fb050a, schematic, 963 CPU seconds of which most were the preset runs): band 0 at fine 63 gave 4.666 GHz at ss_cold, 4.946 GHz at tt_cold and 5.363 GHz at ff_rc_high, and band 15 at fine 0 gave 2.305 GHz at ff_hot, 2.572 GHz at ff_hot_rc_low and 2.058 GHz at ss_rc_low. Every ring run of that bench stalled at its end time at a 2 ps step and ran to the end at 3 ps, so the crossing and pushing ring runs start at 3 ps.

## The cell at the conditions

The cell alone on the crossing bench's ring deck, with its slow nodes preset from 2 us settling runs or from 320 ns runs extrapolated, was run at the 21 conditions of the study and at TT 0.70 V 25 C with passives at 0.8 and 1.2 (own runs, schematic, ring read over 3.5 to 6 ns).

| Figure | Result | Condition |
|---|---|---|
| Lowest band 0 at fine 63 | 4.667 GHz | SS, 0.665 V, -40 C, passives 1.2 |
| Highest band 15 at fine 0 | 2.571 GHz | FF, 0.735 V, 125 C, passives 0.8 |
| Fine-0 current | 89.8 to 209.7 uA | over the conditions |
| I/(cscale*Vsw) against tt | -10.4% to +8.6% | SS cold at passives 1.2, FF hot at passives 0.8 |
| Ripple at the reference rate | 0.014 to 0.090% peak to peak | worst FF, 0.735 V, -40 C, passives 1.2 |
| DAC current for 1% of vdd | 0.13% (ring 0.17 to 0.20%) | tt |
| Current drift with the clock held low for 16 ns | -0.0024% over 12 ns | tt |
| Settled from a cold start | within 0.05% at 1.0 us | tt |

The law holds within -4.7 to +4.1% at tt, ss, ff and every TT condition, and the error grows cold with high passives and hot with low ones, likely from charge on the plates and the steering node that does not scale with cscale. It has not been traced. A clock stopped high is not held, and the current then runs away. The duty cycle of the reference was held at 50% in every run.

A power-up under a 100 ps supply ramp with uic, with hold, smooth, tune, quiet_gate and rep_gate preset at tt, read the ring 5% below its settled frequency over 3 to 6 ns (4.838 against 5.090 GHz on band 0 at fine 63). Presetting bias, source_gate and the replica nodes as well read 4.723 GHz, and 4 kohm in place of the two 20 kohm gate filters read lower still. The decks that power up with uic (the stepped frequency decks, the loop, hop_kick, power and spacing decks) see this offset fade over their first nanoseconds. The cause is not found, and it is listed in signoff/pending as dac_reference_power_up.
