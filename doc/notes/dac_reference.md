# Fine-DAC reference independent of vdd

This note records the self-biased reference that took the place of a resistor divider of vdd in the fine DAC. The switched-capacitor reference of doc/notes/dac_reference_law.md has since replaced it in analog/fine_dac.sp; its sources, output cascode and copy branch and the faster analog/replica_bias.sp stay as described here. Until commit 89ca313 both were kept out of analog/ while the loop, hop_kick and model benches had not run with them, and the runs below were made on copies of the tree in that time. The divider reference that they replace made the DCO follow the supply (pushing bench, 6.40% of f for 1% of vdd at tt, sign-off run of commit 75bed78).

The reference sets its current by the gate voltage difference of a 7-fin unit device and a 480-fin wide device across 14.5 kohm, with stacked PMOS mirrors, a 64-fin slvt cascode on the wide device and a start-up branch. The DAC sources and a 300-fin slvt output cascode sit on source_gate, a copy of vref made by a mirror branch at eight times the reference current into a 56-fin diode. The replica bias filters ctl into vbp through 1 kohm and 25 fF and holds vbn with 25 fF as its dominant pole, so a fine-code step reaches the ring within the 1.5 ns windows of deck.frequencies.

With it the DCO moves 0.19% of f for 1% of vdd at tt, 0.12% at ss and 0.38% at ff (pushing bench, schematic), and the fine gain read from fine 16 and fine 48 in the loop bench's windows is within 0.7% of the settled gain at tt, ss and ff (benches/blocks/fine_step.py, clocking deck, schematic). The reference current still moves the wrong way at the crossings, described at the end. The attempts that led to the design follow in order.

## Fine DAC sources on the control node

The first vdd-independent reference drove the DAC sources from the unit device of the reference, with their drains on ctl as before. The ring still moved 0.59% of f for 1% of vdd (benches/blocks/ring.sp at tt, band 3, fine 32, with the bench supplies at 0.707 and 0.693 V, schematic). The control node sits one PMOS diode below vdd, so it follows every supply step, and the 20 nm sources change their current with the drain voltage.

A 300-fin slvt cascode with its gate on vref then sat between the sources and ctl. It holds the source drains near 0.13 V at every corner, and the same run gave 0.43%/%. The switches were placed between the cascode and the sources, so the code does not move the cascode node either.

## Supply pushing of the reference loop

With the output cascode in place the ring still moved 0.43% of f for 1% of vdd. The DC operating point of the DAC and replica bias at tt showed vref moving 0.27 mV for 2% of vdd, enough for 0.3%/% in the sources near threshold. Two paths carried the supply into the loop. The wide device's drain sits on the mirror diode, which follows vdd, so its threshold moved with the supply. The mirror device of the vref branch sees the whole supply step across its drain.

The wide device then had a 64-fin slvt cascode with its gate on vref, and the mirror devices are stacks of 8-fin devices, three on the diode side and five on the vref side. The unit device was cut from 15 to 7 fins to bring the DAC current back to about 150 uA at fine 0 at tt. The DAC current then moves 0.15 to 0.22% for 1% of vdd over the corners, and the ring 0.17%/% (benches/blocks/ring.sp at tt, band 3, fine 32, schematic).

## Fine-code step settling

The loop bench reads the fine gain from fine 16 and fine 48 in the windows of deck.frequencies, where the fine 48 window starts 1.5 ns after the code step. With the first form of the reference that reading was low. The same pair of codes, once at the end of the standard 6 ns power-up and once after 20 ns, gave these gains at the band holding 4.0 GHz (clocking deck of the oscillator bench, schematic).

| Corner | Band | Standard windows (MHz/LSB) | After 20 ns (MHz/LSB) | From the fine 0 and 63 table (MHz/LSB) |
|---|---|---|---|---|
| tt | 3 | 5.644 | 5.193 | 7.468 |
| ss | 1 | 3.660 | 3.153 | 5.638 |

At tt fine 16 read 3.797 GHz at 6 ns and 3.798 GHz at 20 ns, so the power-up had settled and the error came from the code step itself. Coupling of the code step into vref through the source drains of the switched units was suspected.

### Step deck

benches/blocks/dac_step.sp (run with benches/run_block.sh, and it probes source_gate inside fine_dac) holds a ring at one band at fine 16 from a settled operating point, steps bit 5 to reach fine 48 at 6 ns and runs to 20 ns. It prints the ring frequency over three periods from a set of times, the fine gain from the window starting 0.4 ns after the step (as deck.MEASURE places it) and from the end of the run, and vref, source_gate, ctl, vbp and vbn around the step. In its first form the deck loaded the ring with four delay cells, as benches/blocks/ring.sp does. From attempt 15 on it carries the sub line with its four replicas, so 12 delay cells hang on vbn and vbp as in the clocking block. That form gave gain errors within 1% of the clocking deck.

benches/blocks/fine_step.py runs the clocking deck of deck.stepped_deck with fine 16 through the 6 ns power-up, fine 48 from 6 ns and fine 16 again from 12 ns, and compares the gain in the loop bench's windows with the gain read at 12 and 18 ns.

### Cause

The step deck at tt (band 3) reproduced the error, 5.564 against 7.327 MHz/LSB settled (-24.1%). vref dipped by 0.33 mV at the step and recovered over about 1.5 ns. ctl made 72% of its change within 50 ps, but vbn had made only 29% of its change 0.5 ns after the step and 83% after 1.5 ns. With 2 pF on vref, which holds it within 6 uV, the error was still -20.3%. The coupling into vref is therefore real but accounts for about 4 points only. The larger part is the replica bias, whose vbp filter (2 kohm, 100 fF and the load gates) and dominant pole on vbn (200 fF) settle in about 1 ns at tt and more at ss.

The divider reference in the tree reads high on the same deck at tt, 8.276 against 7.548 MHz/LSB (+9.7%). There the step kicks the divider node by 3.3 mV, and the extra current while it decays hides the replica lag.

The coupling has two paths of opposite sign. The 300-fin cascode has its gate on vref, and its source moves with the current, which pulls vref down. A switched source drain rises from vss to the cascode source when its switch closes, which pushes vref up through the source's gate-drain capacitance. The reference branch carries only about 3.5 uA, so vref recovers slowly, and a capacitor on vref large enough to hold it would slow the power-up by the same ratio. The sources were moved to source_gate instead. Its branch carries about 28 uA into a 56-fin diode, so it takes a kick up in tens of picoseconds, and vref sees no DAC node at all.

A slow drift of the ring of about 0.02% over 10 ns remains with every bias node flat to within 10 uV. It is in the ring and sub-line loads and reaches the settled gains at ss by up to 0.5%.

### Attempts

Each error is the gain in the standard window against the settled gain. Attempts 1 to 14 ran on the first form of the step deck at band 3, from attempt 15 on the bands are 3 at tt, 1 at ss and 5 at ff. Every figure is from the schematic.

| # | Change | tt (%) | ss (%) | ff (%) | Run |
|---|---|---|---|---|---|
| 0 | Divider reference of the tree | +9.66 | | | step deck |
| 1 | Reference as first built | -24.06 | | | step deck |
| 2 | 1 as a diagnostic with 2 pF on vref | -20.30 | | | step deck |
| 3 | 1 with Cvbn 50 fF | -13.35 | | | step deck |
| 4 | 3 with a 2-fin amplifier tail | -11.90 | | | step deck |
| 5 | 3 with a 4-fin amplifier tail | -10.91 | | | step deck |
| 6 | 5 with Cvbp 50 fF | -4.68 | | | step deck |
| 7 | 3 with Cvbp 50 fF | -6.24 | | | step deck |
| 8 | 4 with Cvbp 25 fF | -3.11 | -8.56 | -0.31 | step deck |
| 9 | 6 as a diagnostic with 2 pF on vref | -1.09 | | | step deck |
| 10 | 8 with the cascode gate fed from vref through 20 kohm and 100 fF | -1.53 | | | step deck |
| 11 | 8 with Cvbn 25 fF and a 4-fin tail | | -5.73 | | step deck |
| 12 | 8 with a 4-fin tail and 8-fin amplifier devices | | -5.98 | | step deck |
| 13 | 8 with the sources and cascode on source_gate | +0.33 | -1.38 | +0.30 | step deck |
| 13 | the same | -0.79 | -5.21 | +0.86 | fine_step.py |
| 14 | source_gate with the replica bias of the tree | -20.53 | -32.98 | | step deck |
| 15 | 13 | | -6.17 | | step deck with the sub line |
| 16 | 13 with Rfilter 1 kohm | +0.55 | -2.29 | +0.33 | step deck with the sub line |
| 17 | 16 with Cvbn 25 fF and a 4-fin tail | +0.53 | +1.43 | +0.14 | step deck with the sub line |
| 17 | the same | | +0.14 | | fine_step.py |
| 18 | 16 with Cvbn 25 fF | +0.60 | +0.42 | +0.21 | step deck with the sub line |
| 18 | the same | +0.43 | -0.63 | +0.54 | fine_step.py |

In attempt 10 the frequency still moved by 2.4% of the step between 7 and 20 ns while the cascode gate recovered through its resistor. In attempt 11 vref dipped by 0.77 mV at ss and ctl followed it for 1.5 ns, which is why the replica changes alone could not reach ss. Attempt 13 met the target on the first form of the step deck but not on the clocking deck at ss, where the sub line doubles the load on vbn and vbp. Attempt 17 met the target on both decks, but with the 4-fin amplifier tail the operating point of the crossing bench at ss cold no longer converged ("timestep too small" at the initial time point), so the crossing bench failed. Attempt 18 is the design.

### Figures of attempt 18

| Row | tt | ss | ff | Run |
|---|---|---|---|---|
| pushing (%/%) | 0.1917 | 0.1188 | 0.3824 | pushing bench |
| fine gain in the standard windows (MHz/LSB) | 7.3463 | 5.4752 | 8.5830 | fine_step.py |
| settled fine gain (MHz/LSB) | 7.3148 | 5.5098 | 8.5366 | fine_step.py |
| range_low (GHz) | 2.0412 | 1.883 | not run | oscillator bench |
| range_high (GHz) | 5.0717 | 4.5359 | not run | oscillator bench |
| band_overlap (%) | 39.263 | 24.002 | not run | oscillator bench |
| fine gain from the fine 0 and 63 table (MHz/LSB) | 7.3805 | 5.7717 | not run | oscillator bench |
| band holding 4.0 GHz | 3 | 1 | 5 | oscillator bench, fine_step.py at ff |
| fine code for 4.0 GHz | 44.7 | 21.7 | 26.3 | tuning table at tt, fine_step.py at ss and ff |

The oscillator bench took 1783 CPU seconds at tt (one stall rerun) and 670 at ss, and has not been run at ff with this design. In its place the ring deck of the crossing bench at ff gave 2.368 GHz on band 15 at fine 0 and 5.914 GHz on band 0 at fine 63. At tt the same deck gave 2.022 and 5.054 GHz against 2.041 and 5.072 GHz from the oscillator bench (schematic). The band overlap at ff is not measured.

## DCO range at the crossings

The reference current is the gate voltage difference of two devices in weak inversion across Rdegen, so it rises with temperature and falls with the resistor scale. At fine 0 the DAC draws the currents below (DC operating point of the DAC and replica bias, schematic).

| Corner | DAC current at fine 0 (uA) |
|---|---|
| tt | 150.9 |
| ss | 167.6 |
| ff | 144.0 |
| ss cold | 96.2 |
| ff hot | 251.4 |

That holds the range at tt, ss and ff, but at the crossings it moves the wrong way. The crossing bench gave 2.807 GHz at ss cold on band 0 at fine 63 and 4.118 GHz at ff hot on band 15 at fine 0 with the first form of the reference, and 2.802 and 4.109 GHz with attempt 18 (schematic), against at least 4.0 and at most 3.0 GHz.

The analysis that follows is superseded by doc/notes/dac_reference_law.md, which finds that a current set by a capacitor switched at the reference covers every condition. The cause is not the kind of reference. Ss hot and ff hot share vdd and temperature, and ss hot needs a higher current than ff hot to reach 4.0 GHz on band 0, while its resistors are 1.5 times larger and its transistors slower. A current set by a resistor, by thresholds or by both falls from ff to ss. The fix is a wider band range in band_bank, so that each crossing can be met with the current that the main corners need. The cold crossing with high resistors is short of range as well. At ff_rc_high band 0 runs at only 2.96 GHz at fine 32 (`benches/at_crossing.sh pushing ff_rc_high`, schematic), and the model and sub_line benches stop there (doc/crossings.md).

## The model bench with this DAC

A whole sign-off run of a tree with this DAC and replica bias in analog/, before the switches were scaled, was started and stopped once its model bench had printed, because that bench missed peaking at tt: 7.65 dB (relock 870, 542 and 654 ns, bandwidth 8.85, 14.78 and 9.00 MHz, peaking 7.65, 0.61 and 0.99 dB at tt, ss and ff, schematic). The DAC's carries into bit 4 were then 1.0 to 2.9 LSB short (doc/notes/fine_dac_carry_step.md). With the switches scaled with their sources, as analog/fine_dac.sp now has them, the model bench on a copy gave relock 442, 634 and 706 ns, bandwidth 9.03, 9.82 and 12.72 MHz and peaking 8.93, 0.53 and 0.82 dB, and the pushing bench 0.18, 0.094 and 0.38% of f for 1% of vdd (own runs, schematic). The tt peaking does not come from the DAC's steps: the phase-step episodes of the model bench at tt show the locked loop toggling the TDC code every two reference cycles (stop-edge errors of 48 and 55 ps in turn), and after each positive step that four-cycle pattern stays in the response, which reads as 22 dB at a quarter of the reference in those episodes and 0.1 to 1.7 dB after the negative steps. The loop, oscillator at ff and hop-kick benches have not run with this DAC.

## Figures in the tree

These runs use the cells of commit 89ca313, with this DAC, the faster replica bias and the two-stage sub cell in analog/ (schematic). The pushing and oscillator figures come from `signoff sim signoff/hanvern.toml BENCH --corner CORNER`, the others from the block benches at tt.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| pushing (%/%) | 0.1805 (band 2) | 0.0944 (band 1) | 0.3772 (band 5) | pushing bench, 52, 46 and 44 CPU s |
| range_low (GHz) | 2.035 | 1.879 | 2.385 | oscillator bench |
| range_high (GHz) | 5.093 | 4.591 | 5.933 | oscillator bench |
| band_overlap (%) | 44.36 | 36.41 | 48.75 | oscillator bench |
| highest band holding 4.0 GHz | 3 | 2 | 6 | oscillator bench |
| fine LSB there (MHz) | 7.96 | 6.49 | 8.42 | oscillator bench |
| gain error in the standard window (%) | +0.28 | | | `benches/run_block.sh benches/blocks/dac_step.sp tt`, band 3, 162 s of ngspice analysis time |
| gain error in the loop bench's windows (%) | +0.11 | | | benches/blocks/fine_step.py tt 3, 792 CPU s, one stall rerun |
| worst step of the DAC (LSB from the mean) | 0.012 | | | benches/blocks/fine_dnl.py tt, 14 CPU s |

The oscillator bench took 1675 CPU s at tt (one stall rerun), 995 at ss and 2495 at ff. The loop and hop_kick benches were not run here.

