# Circuit fault for the model bench

The candidate circuit fault for the model bench is tests/faults/tdc_tap_load_tenfold.patch. It is not yet the [[fault]] entry of signoff/hanvern.toml, which still names fine_dac_msb_half. The sign-off run of this tree answered that entry with "spec:bandwidth fails without the fault too, so it can catch nothing": a fault counts only on a row that passes at every corner without it. In this tree bandwidth fails at ss and relock at tt, so neither can catch this slip until the two-stage sub cell, with which both pass everywhere, is in the tree. It gives the MOS load on tap 7 of the TDC 190 fins instead of 19, so the LSB that the bench measures from tap 0 to tap 15 is 31% longer at tt, 30% at ss and 32% at ff. The loop still locks at every corner and the bench prints all its figures, but the bandwidth at tt rises to 13.93 MHz, above the 13 MHz limit that the unpatched tree meets there.

The search looked for a slip that fails a row at a corner where the unpatched tree meets it, with the bench running to its end at tt, ss and ff. The unpatched tree meets bandwidth at tt (9.07 MHz) and ff (8.63 MHz) but not at ss (14.96 MHz), and relock at ss and ff (514 ns each) but not at tt (3754 ns). Peaking is met at every corner (0.08, 0.90 and 0.36 dB at tt, ss and ff). These figures are from the model bench on the schematic, and the screens described below reproduce them.

## Cause of the move

The logic scales its loop gains by its own measure of the TDC step (tdc_scale), so a longer LSB alone would leave the loop gain unchanged. In a probe run of the model stage at tt (a copy of the bench that prints tdc_scale and the gains after the cold start), tdc_scale read 7488 against 7867 for the true step of the patched LSB (5% low), where the unpatched tree reads 10400 against 10306 (1% high). The proportional gain came out at 45 against 32 (Q8), about 7% more loop gain than unpatched. The rest of the rise from 9.07 to 13.93 MHz comes from the quantised loop at the longer LSB and was not separated further.

## Candidates

Runs marked bench are `signoff sim signoff/hanvern.toml model --corner X` on a patched copy (schematic). Runs marked screen rerun only the model stage of benches/model.py (package, Verilator build, loop figures) on the corner's package with the changed entries. The unpatched packages reproduce the bench figures above exactly. For a TDC change, TDC_LSB_PS comes from the bench's own tdc deck on the patched copy and no other entry moves, so its screen equals the bench. For a fine DAC change, the fine shape and the band tops were estimated from the unpatched shape and the bit weights, so those screens are only a guide (the estimate alone moves the unpatched ff bandwidth from 8.63 to 9.30 MHz).

Figures are bandwidth (MHz), peaking (dB) and relock (ns). A relock of "none" means a ratio change did not settle, so relock_ns is not printed.

| Change | tt | ss | ff | Run |
|---|---|---|---|---|
| Fine DAC bit 5 at 16 of 32 fins (the earlier fault) | bandwidth 20.4 | bandwidth 21.1 | error, no comparator strobe | bench |
| Fine DAC bit 5 at 64 fins | error, no comparator strobe | error, no comparator strobe | | bench |
| Fine DAC bit 4 at 8 of 16 fins | | | error, no lock within 60,000 cycles of the 1% step | bench, and the ff screen agreed |
| Fine DAC bit 5 at 24 of 32 fins | | | error, no lock after the 1% step | screen |
| Fine DAC bit 5 at 20 fins | | | 20.70, 0.84, none | screen |
| Fine DAC bit 5 at 40 fins | | | error, no lock after the 1% step | screen |
| Fine DAC bit 4 at 24 fins | | | error, no comparator strobe | screen |
| Fine DAC bit 3 at 4 fins | | | 8.50, 0.26, none | screen |
| Fine DAC bit 3 at 16 fins | | | 12.41, 1.19, none | screen |
| Fine DAC LSB source at 2 fins | | | 11.31, 0.36, 1050 | screen |
| TDC tap 7 inverter at 1 of 4 fins (LSB 7.175, 9.226, 5.929 ps) | 11.33, 0.33, 486 | 12.55, 0.98, 622 | 7.91, 0.21, 394 | screen |
| TDC tap 7 inverter at 2 of 4 fins (LSB 6.529, 8.378, 5.405 ps) | 11.75, 0.24, 1758 | 14.02, 1.43, 630 | 11.66, 0.06, 466 | screen, LSB rounded to 1 fs |
| TDC tap 7 load at 1 of 19 fins (LSB 5.976, 7.657, 4.958 ps) | 9.01, 0.09, 1990 | 10.51, 1.06, 3922 | 8.48, 0.83, 538 | screen |
| TDC tap 7 load at 91 of 19 fins (LSB 7.061, 9.023, 5.867 ps) | 11.53, 0.32, 602 | 12.98, 1.05, 606 | 11.35, 0.11, 450 | screen |
| TDC tap 7 load at 190 of 19 fins (LSB 8.135, 10.363, 6.781 ps) | 13.93, 0.44, 3854 | 12.36, 0.93, 610 | 10.23, 1.15, 1142 | bench |

The chosen patch fails bandwidth at tt and also relock at ff (1142 ns against 514 ns unpatched). The 1-fin load on tap 7 is the only other candidate that prints every figure and fails a row met unpatched (relock at ss, 3922 ns, screen only), so it could serve as a relock fault. The bench used 341, 335 and 336 CPU seconds at tt, ss and ff (cpu_s). vernier_settle gives no value at any corner, with or without the patch, and signoff reports that row as not measured without failing the run.

## Hazard

The model figures do not move smoothly with the block values. Rounding TDC_LSB_PS of the patched ff package from 6.781324 to 6.781 ps moved the bandwidth from 10.23 to 10.50 MHz and the relock from 1142 to 458 ns. The figures above therefore hold for this tree only, and any change to a block that the bench measures (ring, fine DAC, TDC, divider) must be followed by a new run of the patched copy at all three corners.

## With the code word and the swept TDC step

The two-stage sub cell, the vdd-independent fine DAC (its reference since replaced by the switched-capacitor one), the code word and the swept TDC step measurement are now in the tree, and relock, vernier_settle, bandwidth, peaking and tdc_step_agreement are met at tt, ss and ff without a fault (doc/model.md). The fine DAC fault was rewritten against the present analog/fine_dac.sp with the same slip (Nsource5 at 16 of 32 fins). On a patched copy the model bench stopped at every corner, so bandwidth gave no value and failed there. The cold start ran only at tt, where the phase steps in the log give 28.0 MHz and the bench stopped at the pull-in. At ss and ff the cold start found no lock.

The TDC tap 7 load at 190 fins no longer moves the bandwidth. The logic now measures the longer step within 1.6% of the model's own (tdc_step_bias_pct -0.96 at tt and -1.56 at ss), so the loop gains follow the LSB. A patched copy gave bandwidth 10.73 MHz at tt and 11.17 MHz at ss, relock 650 and 706 ns, and peaking 0.34 and 0.16 dB, all met, with 410 and 353 CPU seconds. The ff run was not made.

Three more weights of the fine DAC's bit 5 (Nsource5) were run on patched copies at tt, ss and ff (signoff sim of the model bench on a copy of commit 15c5194, schematic). None let the bench print a bandwidth.

| Nsource5 | measured fine gain | tt | ss | ff |
|---|---|---|---|---|
| 20 of 32 fins | 0.63 times | no lock within 60000 cycles of the 1% frequency step | no comparator strobe after the cold start | no comparator strobe after the cold start |
| 56 of 32 fins | 1.75 times | no comparator strobe after the cold start | no comparator strobe after the cold start | no lock within 60000 cycles of the 1% frequency step |
| 64 of 32 fins | 2 times | no comparator strobe after the cold start | lock lost in the phase steps | no comparator strobe after the cold start |

Only the stop message of each run was read, not its log. A heavier bit 5 leaves a gap in the fine range at code 32, which no code reaches, and a lighter one folds the range there and raises the loop gains by the inverse of the measured gain; either is a likely reason why the cold start or the frequency step finds no lock. A change of the bandwidth by the 30% that the limits allow at every corner needs a bit 5 at least 1.3 times too heavy or too light, and every such weight tried breaks the DAC at code 32 badly enough to stop the bench first.

The loop gains are set from the fine gain between codes 16 and 48, which is the weight of bit 5 alone, and from the measured TDC step. A slip can therefore move the bandwidth only through bit 5 or through the local slope of the lower bits, and each such slip either breaks the DAC's rise from code 31 to 32 or moves only the corners whose lock code lies in the segment it changes (tt and ff lock between codes 32 and 48, ss between 16 and 31).
