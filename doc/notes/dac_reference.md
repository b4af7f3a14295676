# Fine-DAC reference independent of vdd

A self-biased reference was built for the fine DAC and run at tt and ss, but it is not in the tree: analog/fine_dac.sp keeps the resistor divider of vdd, so the DCO still follows the supply (pushing bench, 6.40% of f for 1% of vdd at tt). The built reference set its current by the gate voltage difference of a 7-fin unit device and a 480-fin wide device across 14.5 kohm, with stacked PMOS mirrors, a 64-fin slvt cascode on the wide device, a start-up branch and a 300-fin slvt cascode between the DAC sources and the control node. It met the pushing row where it ran (0.131%/% at ss in the oscillator bench, 0.164%/% at tt on a settled clocking deck) and kept the range rows at tt and ss. It was withheld from the loop for two faults found in the same runs, described below: after a fine-code step the DCO was still settling 1.5 ns later, so the loop bench's code search would read a fine gain far from the local one, and the reference current moves the wrong way at the crossings. The attempts that led to it follow in order.

## Fine DAC sources on the control node

The first vdd-independent reference drove the DAC sources from the unit device of the reference, with their drains on ctl as before. The ring still moved 0.59% of f for 1% of vdd (benches/blocks/ring.sp at tt, band 3, fine 32, with the bench supplies at 0.707 and 0.693 V, schematic). The control node sits one PMOS diode below vdd, so it follows every supply step, and the 20 nm sources change their current with the drain voltage.

A 300-fin slvt cascode with its gate on vref then sat between the sources and ctl. It holds the source drains near 0.13 V at every corner, and the same run gave 0.43%/%. The switches were placed between the cascode and the sources, so the code does not move the cascode node either.

## Supply pushing of the reference loop

With the output cascode in place the ring still moved 0.43% of f for 1% of vdd. The DC operating point of the DAC and replica bias at tt showed vref moving 0.27 mV for 2% of vdd, enough for 0.3%/% in the sources near threshold. Two paths carried the supply into the loop. The wide device's drain sits on the mirror diode, which follows vdd, so its threshold moved with the supply. The mirror device of the vref branch sees the whole supply step across its drain.

The wide device then had a 64-fin slvt cascode with its gate on vref, and the mirror devices are stacks of 8-fin devices, three on the diode side and five on the vref side. The unit device was cut from 15 to 7 fins to bring the DAC current back to about 150 uA at fine 0 at tt. The DAC current then moves 0.15 to 0.22% for 1% of vdd over the corners, and the ring 0.17%/% (benches/blocks/ring.sp at tt, band 3, fine 32, schematic).

## Fine gain read in short windows

The loop bench reads the fine gain from fine 16 and fine 48 in the windows of deck.frequencies, where the fine 48 window starts 1.5 ns after the code step. With the vdd-independent reference that reading is low, because the frequency is still moving at the end of the window. The same pair of codes, once at the end of the standard 6 ns power-up and once after 20 ns, gave these gains at the band holding 4.0 GHz (clocking deck of the oscillator bench, schematic).

| Corner | Band | Standard windows (MHz/LSB) | After 20 ns (MHz/LSB) | From the fine 0 and 63 table (MHz/LSB) |
|---|---|---|---|---|
| tt | 3 | 5.644 | 5.193 | 7.468 |
| ss | 1 | 3.660 | 3.153 | 5.638 |

At tt fine 16 read 3.797 GHz at 6 ns and 3.798 GHz at 20 ns, so the power-up has settled, and the error comes from the code step itself. A code step moves the source drains of the switched units, which couple into vref, and the reference loop and the replica bias then take longer than the window to recover. The cause is not yet confirmed on a smaller deck. Candidate fixes are a capacitor on vref large enough to hold it through a step while the loop still comes up within the power-up, and switches placed so that a step does not move any node that couples into vref.

## DCO range at the crossings

The reference current is the gate voltage difference of two devices in weak inversion across Rdegen, so it rises with temperature and falls with the resistor scale. At fine 0 the DAC draws the currents below (DC operating point of the DAC and replica bias, schematic).

| Corner | DAC current at fine 0 (uA) |
|---|---|
| tt | 150.9 |
| ss | 167.6 |
| ff | 144.0 |
| ss cold | 96.2 |
| ff hot | 251.4 |

That held the range at tt and ss, but at the crossings it moves the wrong way. The crossing bench gave 2.807 GHz at ss cold on band 0 at fine 63 and 4.118 GHz at ff hot on band 15 at fine 0 (schematic), against at least 4.0 and at most 3.0 GHz.

The cause is not the kind of reference. Ss hot and ff hot share vdd and temperature, and ss hot needs a higher current than ff hot to reach 4.0 GHz on band 0, while its resistors are 1.5 times larger and its transistors slower. A current set by a resistor, by thresholds or by both falls from ff to ss. The fix is a wider band range in band_bank, so that each crossing can be met with the current that the main corners need. The crossing rows are listed as pending with the figures of the divider reference in the tree.

