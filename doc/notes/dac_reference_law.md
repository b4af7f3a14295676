# Fine DAC reference law over supply, temperature and passives

With the former reference of the fine DAC the DCO missed part of 3.0 to 4.0 GHz at every row of the crossing bench (crossing bench, own run on commit a9accb1, schematic): band 0 at fine 63 gave 3.931 GHz with typical silicon at 0.665 V and -40 C, 2.817 GHz at ss_cold and 3.146 GHz at ff_rc_high, and band 15 at fine 0 gave 4.109 GHz at ff_hot, 4.175 GHz with fast silicon at 0.735 V and 125 C with passives at 0.8, and 3.465 GHz at ss_rc_low.

## Cause

The former reference set its current from the gate voltage difference of two devices in weak inversion across Rdegen, so the current went about as T/rscale. The ring's load is mostly the ideal band-bank and wire capacitors, which scale with cscale, and its swing is the source-gate voltage of the replica bias diode (Nmirror) at the DAC current. The ring frequency therefore followed the absolute temperature, and fell as 1/(rscale*cscale) with the passives. At one condition the band bank and the fine DAC cover about 2.5 to 1, which cannot take a spread of that size.

## What the current must follow

A copy of the crossing bench's ring deck with an ideal DC sink on ctl in place of the fine DAC was run at 21 conditions: TT, SS and FF at 0.665 and 0.735 V and -40 and 125 C, with passives at 0.8 and 1.2 for SS and FF and at 1.0 for TT, and TT at 0.70 V and 25 C. Bands 0 and 15 were run at 100 and 250 uA each, with a third current at four points (90 runs of 6 ns, 687 CPU seconds, own runs, schematic; the study deck is not kept in the tree). The deck reproduces the crossing bench to 0.4% (2.828 against 2.817 GHz at ss_cold, 4.107 against 4.109 GHz at ff_hot, with the former DAC currents).

Over every condition and both currents, f*cscale*Vsw/I stays within 8.4 to 11.1 GHz V/mA on band 0 and 3.9 to 4.9 on band 15, with Vsw = vdd - v(ctl). A current that follows cscale*Vsw therefore holds the ring's band extremes nearly fixed. The table applies four laws for the fine-0 current to the measured f(I), with fine 63 at 1.2 times fine 0 and each law scaled to the former 150.9 uA at TT, 0.70 V and 25 C. The margin is top/4.0 - 1 or 3.0/bottom - 1.

| Law of the fine-0 current | Every condition covered | Lowest top (GHz) and its condition | Highest bottom (GHz) and its condition |
|---|---|---|---|
| T/rscale (the former reference) | no | 2.853 (-28.7%), SS 0.665 V -40 C 1.2 | 4.136 (-27.5%), FF 0.735 V 125 C 0.8 |
| cscale*Vsw (capacitor switched at the reference across a swing replica) | yes | 4.871 (+21.8%), SS and FF 0.665 V -40 C 0.8 | 2.481 (+20.9%), FF 0.735 V 125 C 0.8 |
| cscale (capacitor switched across a fixed voltage) | yes | 4.482 (+12.1%), SS 0.735 V -40 C 1.2 | 2.824 (+6.2%), FF 0.735 V 125 C 0.8 |
| Vsw/rscale (resistor across a swing replica) | no | 3.617 (-9.6%), FF 0.665 V -40 C 1.2 | 3.222 (-6.9%), FF 0.735 V 125 C 0.8 |

The fine span on band 0 ranges from 8.5% of f (FF, 0.735 V, 125 C) to 14.9% over the conditions. Only bands 0 and 15 were run, so the overlap of adjacent bands is not checked by this study.

## Fix

The DAC current is set by a capacitor switched at the 250 MHz reference, sampled across a replica of Nmirror at its current density, which is the second route of finding R16 with the swing taken in. No resistor-set or threshold-set current covers the passives' spread, as the last row shows.

## The switched-capacitor reference

The fine DAC's reference in analog/fine_dac.sp follows this law. It sets its current by charge balance on a 2 pF node, hold. In each reference cycle two 12.1 fF capacitors, sampled across a 2-fin copy of Nmirror at its current density, dump their charge into hold, one after each clock edge, while a 4/296 copy of the base current is drawn from hold all the time, so the current does not follow the reference's duty cycle. Hold reaches the mirror gate through a 40 kohm, 250 fF filter and a switch closed in phase 1 only, so the current holds while the clock stops low. The gates of the swing replica and of the steered sink, and of the branch that sets the bottom plates' level, sit on diode branches of their own, so that the sampling kicks stay off source_gate and bias and nothing but hold, smooth and tune is slow at power-up (doc/notes/dac_reference_power_up.md). The sources, their switches and the copy branch on source_gate are those of the former reference. The clock reaches the DCO on the core's dac_ref port, a buffered copy of the reference apart from the TDC's, and every deck drives it from a 250 MHz source with 40 ps edges through 200 ohm, 5 fF and a reference buffer, running from the start also where a bench holds the TDC's reference. The reference settles over about a microsecond from a cold start, so every deck starts hold, smooth and tune from benches/dac_presets.json, written by benches/dac_presets.py from runs of the reference alone at every condition a bench uses, each continued, up to four runs of 320 ns, until tune holds within 0.02 mV over 80 ns (the table gives the last drift, at most 0.032 mV), and holds them there through its power-up with ideal switches.

The cell of commit 1fb050a, which had 20 kohm filters where the diode branches now are and its sink steered into hold for the high phase of the clock only, covered 3.0 to 4.0 GHz alone on the crossing bench's ring deck at all 25 conditions run (TT, SS and FF at 0.665 and 0.735 V, -40 and 125 C, passives at 0.8 and 1.2, and TT at 0.70 V and 25 C), with band 0 at fine 63 at least 4.667 GHz (SS, 0.665 V, -40 C, 1.2) and band 15 at fine 0 at most 2.571 GHz (FF, 0.735 V, 125 C, 0.8) (own runs, schematic, slow nodes preset from settling runs). Its current followed cscale*Vsw within -4.7 to +4.1% at tt, ss, ff and every TT condition and within -10.4 to +8.6% over all, with 0.014 to 0.090% of ripple at the reference rate, 0.13% of current (0.17 to 0.20% of ring frequency) for 1% of vdd at tt, and a drift of -0.0024% over 12 ns with the clock held low. A clock stopped high is not held. These figures were not taken again with the diode branches and the sink on hold all the time.

The present cell meets all six rows of the crossing bench: band 0 at fine 63 gives 4.584, 4.906 and 5.125 GHz at ss_cold, tt_cold and ff_rc_high, and band 15 at fine 0 gives 2.269, 2.544 and 2.024 GHz at ff_hot, ff_hot_rc_low and ss_rc_low (whole run of commit 363ef2f, schematic).
