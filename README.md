# Hanvern

Hanvern is an integer-N all-digital PLL for the ASAP7 predictive kit that delivers sixteen phases of a 3.0 to 4.0 GHz clock spaced at T/16 (15.6 ps at 4.0 GHz) for a 16x-oversampling receiver. A ring of four differential delay cells under replica bias gives the eight even phases at 2T/16 a stage. Four sub cells of the same design, loaded for 3T/16 and driven from the ring, give the eight odd phases. Each sub cell drives a replica cell, and a chopped bang-bang comparator holds the pair at 6T/16 (three ring stages) through a 6-bit trim. A 250 MHz reference, ratios of 12 to 16, a 16-stage inverter TDC with sense-amplifier flops and a proportional-integral filter with a sigma-delta dither close the loop. The fine DAC takes its current from capacitors switched at the reference (a buffered copy on the core's dac_ref port) across a replica of the ring's swing, so the DCO's range holds over process, supply, temperature and the passives' spread, whatever the reference's duty cycle. The supply is 0.7 V plus or minus 5% over -40 to 125 C.

```
 ref_clk 250 MHz                                    band[3:0] fine[5:0] dither
 ──►[ref_buffer]──start──►[tdc: 16 inverters,      ┌──────────────────────────┐
                           16 sa_flops]─tdc[15:0]─►│ logic (SystemVerilog,    │
              ┌────stop────────────────────────────│ d_cosim with Verilator)  │
        [retimer, 1 of 8 main phases]◄─┐           │ TDC decode, PI filter,   │
              ▲                        │           │ sigma-delta at f/4       │
        [divider, four div23]◄──[clock converters] └──┬─────────┬─────────┬───┘
        [prescaler ÷4]──f/4──► logic   ▲              │ trim[23:0] │ gate[7:0]
   [fine_dac + dither]─►[replica_bias]─vbn,vbp        │            │
   [band_bank]──────►[ring: 4 delay_cells]─p0,2..14──►[sub_cells ×4]─p1,3..15
                             │                              │
                             │                  [replica sub_cells ×4]─►[bb_comparators ×4]─cmp[3:0]
                             └────────────►[16 phase paths: converter, gate, buffer]─►phase[15:0]
```

## Results

The figures below come from one whole `bash .ci/run` on a clean clone of commit 4d3ea71; the later commits change documents, the model bench's time-out and the way the logic bench clears its counters. That tree takes the fine DAC's current from the switched-capacitor reference (doc/notes/dac_reference_law.md), with the slow nodes of the reference preset and held through each deck's power-up (doc/notes/dac_reference_power_up.md), and runs the sub_line and comparator_sense benches on band 3, the band holding 4.0 GHz at every corner now. The logic counts the band step to each neighbour of the stored band and hops at fine codes 58 and 6 (doc/logic.md). The model bench also carries every ratio through a drift of its band table between -40 and 125 C after calibration at either end, and the hops of that drift still lose lock, because the fine gain a code moves with temperature far more than the band ratios (doc/notes/hop_drift_fine_gain.md). The frequency-step and fallback rows name figures of the loop bench (loop.freq_step_error_pct, loop.fallback_spread_ps and loop.fallback_glitches) that it does not print yet. The fstep bench that ran it before stays outside the sign-off run (signoff/outside.toml), and its last figures come from the sign-off run of commit 6279665, before the cells and logic of this tree. Transistor figures are schematic (ngspice with 0.15 fF of estimated wire load on every net); nothing is drawn on this kit. The model rows come from the SystemVerilog real-number models with the real logic, fitted at each corner to short transistor runs of the same bench.

The loop bench takes the two-run form at every corner, because the full transistor settle took 45 reference minutes at tt, over the 30 minutes at which the specification puts two runs in its place. It finds its band and fine code by short transistor runs, holds the codes until the ring has settled (7 ns at tt and ff, 11.5 ns at ss, where the bias still creeps), reads the TDC timing and the ring frequency on the loop deck held on the whole fine code of its preset, and sets its gains from the measured oscillator gain and TDC LSB. lock_spread_ps and start_error_ps come from the behavioural settling run fitted at that corner, which starts about 40 ps from lock. Ten reference cycles on transistors follow it: the first places the second on the lock point that its TDC count shows, the reference then moves two TDC steps earlier, and the model runs the same sequence (doc/notes/loop_cycles_step_aim.md). The cycles must keep every divider count and TDC code in range and correct the step, or the bench fails. The full transistor settle at tt runs with `make lock`. There the preset is interpolated between two held runs of the loop deck on the whole codes either side of 4.0 GHz, which also give the TDC timing (doc/notes/loop_held_pair.md), every figure comes from the transistor run, whose length the behavioural loop sets (24 reference cycles at most), and the settle is compared with the model started from the same state. Its last figures, with the former fine DAC reference, are a spread of 2.341 ps after a 39.2 ps start and 7.64% against the model (whole run of commit ee790d8, schematic, 78.7 CPU minutes on a machine 1.74 times slower than the reference); it has not been run with the switched-capacitor reference.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 2.010 | 1.999 | 1.978 | oscillator |
| range_high (GHz) | at least 4.0 | 5.036 | 4.859 | 4.953 | oscillator |
| band_overlap (%) | at least 10 | 44.9 | 36.6 | 45.2 | oscillator; fails at ff_hot_rc_low (doc/crossings.md) |
| lock_typical, lock_corners (ps) | at most 10 | 2.473 (settling run) | 4.434 (settling run) | 1.744 (settling run) | loop |
| lock_typical_margin (ps) | at most 7 | 2.473 (settling run) |  |  | loop |
| lock_start_error (ps) | at least 30 | 40.37 (settling run) | 42.51 (settling run) | 44.53 (settling run) | loop |
| phase_step_agreement (%) | at most 20 | 10.82 (transistor cycles against the model) | 18.72 (transistor cycles against the model) | 66.93 (transistor cycles against the model) | loop |
| freq_step_agreement (%) | at most 20 | no value, the TDC saturated in the third cycle | 21.5 | no value, the TDC saturated in the fifth cycle | cycles (not built); figures of the fstep bench, sign-off run of commit 6279665 |
| relock (ns) | at most 1000 | 218 | 358.1 | 178 | model |
| relock_stretch (ns, stretch) | at most 500 | 218 | 358.1 | 178 | model |
| vernier_settle (ns) | at most 500 | 248 | 248 | 248 | model |
| bandwidth (MHz) | 7 to 13 | 9.030 | 10.783 | 8.986 | model |
| peaking (dB) | at most 2 | 0.023 | 0.122 | 0.398 | model |
| tdc_step_agreement (%) | at most 3 | 4.499 | 0.134 | 0.218 | model |
| hop_drift_lock (losses of lock) | at most 0 | 12 | 15 | 13 | model (drift between -40 and 125 C after calibration) |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknown | 0, 13, 0 | | | logic (no corner) |
| pushing (% of f for 1% of vdd) | at most 0.5 | 0.198 | 0.356 | 0.470 | pushing |
| crossing_ss_cold_high, crossing_ff_hot_low (GHz) | at least 4.0, at most 3.0 | 4.584, 2.269 |  |  | crossing (sets SS at -40 C and FF at 125 C, 0.665 V) |
| crossing_tt_cold_high, crossing_ff_rc_high_high (GHz) | at least 4.0 | 4.906, 5.125 |  |  | crossing (TT at 0.665 V and -40 C; FF at 0.735 V and -40 C with passives at 1.2) |
| crossing_ff_hot_rc_low_low, crossing_ss_rc_low_low (GHz) | at most 3.0 | 2.544, 2.024 |  |  | crossing (FF at 0.735 V and 125 C, SS at 0.665 V and 125 C, both with passives at 0.8) |
| comparator_threshold (ps) | at most 3 | 0.000 | 0.000 | 0.000 | comparator |
| comparator_sense (starts not moving toward balance) | at most 0 | 0 | 0 | 0 | comparator_sense |
| spacing_trimmed (ps) | at most 5 | 13.43 | 12.11 | 35.77 | spacing (8 mismatch seeds) |
| spacing_fallback (ps) | at most 4 | 5.98 | 4.57 | 10.06 | spacing (8 mismatch seeds) |
| trim_span (%) | at least 12 | 15.29 | 13.83 | 15.39 | sub_line |
| sub_delay_balanced (ps) | at most 2 | 0.224 | 0.939 | 1.028 | sub_line |
| trim_step_ratio | at most 2 | 1.044 | 1.044 | 1.063 | sub_line (codes 24 to 40 on the 4.0 GHz band) |
| divider_ratio_errors, divider_restart_errors | 0 | 0, 0 | 0, 0 | 0, 0 | divider |
| divider_fast_errors | 0 | 0 | 0 | 0 | divider_fast |
| hop_kick (ps) | at most 10 | 18.21 | 19.65 | 16.40 | hop_kick |
| hop_hysteresis (lsb) | at least 8 | 16.88 | 11.06 | 18.69 | hop_kick |
| power (mW) | at most 32 | 5.17 |  |  | power |
| power_fallback (mW, stretch) | none | 5.08 |  |  | power |

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Highest band holding 4.0 GHz | 3 | 3 | 3 | oscillator |
| Fine LSB there (MHz, % of 4 GHz) | 7.91, 0.198 | 6.41, 0.160 | 8.08, 0.202 | oscillator |
| Preset band and fine code of the loop | 2, 17.1250 | 2, 24.0625 | 2, 28.0625 | loop |
| TDC LSB (ps) | 6.32 | 8.17 | 5.30 | loop |
| Loop gains KP_Q8, KI_Q12 | 28, 7 | 45, 11 | 23, 6 | loop |
| Sub-line current (mA) | 3.42 | 4.28 | 2.74 | sub_line |
| Comparator threshold, worst of 8 mismatch seeds (ps) | 0.75 | | | comparator |
| Trim codes from 16 and from 48 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | comparator_sense |
| Divider delay, input to output edge (ps) | 59.0 | 88.1 | 40.1 | divider |

The logic bench (Verilator around the real-number models, at no corner) ran its 11 cases with no failure, and the Icarus reset test found no unknown output after reset. doc/logic.md describes the logic, its register map and the cases, and doc/model.md the model bench. doc/crossings.md gives the runs at the crossings, and doc/open_rows.md every row not met with its best figure and the attempts made on it.

The power bench holds every analog block at tt with the codes that gave 4.0 GHz with the former fine DAC reference (band 3 from the oscillator bench, fine 43 from the loop preset), the reference at 250 MHz, the comparators strobing and all 16 phase paths into their samplers. Each supply branch of the core is fed through its own 0 V source, and the power is averaged over one reference cycle with 16 phases and then over one reference cycle after the odd gates are closed and the strobes stopped. The figures below are schematic and come from the sign-off run (11.0 ns simulated, 3734 time points, no stall, 3.4 CPU minutes against the run budget's line of 5). The line was priced at about 5 ns, which cannot hold the two whole reference cycles and the power-up. The samplers are fed from the bench supply and are not counted.

| Branch | 16 phases (mW) | Fallback (mW) | Budget (mW) |
|---|---|---|---|
| Ring core, replica bias and fine DAC | 1.298 | 1.298 | 2.0 |
| Sub line, 4 sub and 4 replica cells | 2.480 | 2.470 | 4.0 |
| Comparators | 0.035 | 0.004 | 0.1 |
| Phase paths and clock converters | 1.313 | 1.265 | 2.0 |
| Divider, retimer and prescaler | 0.030 | 0.031 | 1.0 |
| TDC, reference buffer and code drivers | 0.013 | 0.012 | 0.5 |
| Total | 5.168 | 5.080 | 9.6 |

The ring ran at 3.9526 GHz with 16 phases and at 3.9520 GHz in fallback, since the bench keeps band 3 and fine 43, the loop's preset at tt with the former fine DAC reference. The sub-line bias is still settling, so its current falls by 0.5% between the two windows without any change of mode.

The spacing bench gives every transistor of the ring with its band banks and replica bias, the sub and replica cells with their banks, the comparators with the converters that feed them and the 16 phase paths one threshold draw of 15 mV sigma from each of 8 fixed seeds. For each seed the vernier logic in d_cosim runs its binary search through the four transistor comparators, and the 16 phases and then the 8 fallback phases are measured at 4.0 GHz into their samplers with the found codes. The worst trimmed spacing lands mostly on the complement odd phases, which no comparator sees, and the ring and the phase paths set the fallback error (doc/spacing.md, doc/spacing_sources.md). The fine DAC takes no draw, because with one its current moved the ring by up to half its frequency and some seeds could not reach 4.0 GHz on any band (doc/notes/spacing_dac_reference_mismatch.md, listed as fine_dac_mismatch in signoff/pending). At ff the measurement landed 2.8 to 5.0% above 4.0 GHz, and the errors there are taken against T/16 of the measured period.

![Spacings of the worst seed](doc/spacing.png)

CPU minutes of each bench at each corner in the whole run of commit 4d3ea71 (`bash .ci/run` on a clean clone, empty HOME, CI=true, 8 cores), with reference minutes (60 over the comparator bench's 77.2 CPU seconds at tt in the same run) in parentheses. Every bench of the run shares the cores, so a bench takes more CPU than when run alone. Short Verilator runs of the model bench went on beside the first minutes of the run.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 34.0 (26.4) | 32.6 (25.3) | 50.4 (39.2) |
| spacing | 46.2 (35.9) | 46.3 (36.0) | 76.7 (59.6) |
| oscillator | 15.6 (12.1) | 12.7 (9.9) | 17.8 (13.8) |
| hop_kick | 13.1 (10.2) | 12.6 (9.8) | 17.9 (13.9) |
| model | 13.7 (10.6) | 9.3 (7.3) | 9.8 (7.6) |
| divider | 6.0 (4.7) | 6.0 (4.6) | 8.0 (6.2) |
| divider_fast | 2.2 (1.7) | 2.6 (2.0) | 2.6 (2.0) |
| sub_line | 7.3 (5.7) | 7.0 (5.5) | 7.8 (6.0) |
| comparator_sense | 3.6 (2.8) | 3.1 (2.4) | 4.8 (3.7) |
| power | 5.5 (4.3) |  |  |
| comparator | 1.3 (1.0) | 0.1 (0.1) | 0.1 (0.1) |
| pushing | 0.4 (0.3) | 0.4 (0.3) | 0.5 (0.4) |
| crossing | 0.7 (0.5) |  |  |
| logic | 0.4 (0.3) |  |  |

The spec stage took 70.6 minutes of wall clock, the faults stage 9.6, and the benches 479 CPU minutes (372 reference minutes, against about 290 in the run budget). The spec stage ended with 31 of its 46 items passed, and every item that failed is on signoff/pending. The ff loop, which starts only when the first eight jobs free a core, ended 70 minutes into the stage. Over their lines in reference minutes are the ff loop (39.2 against 28; 74.9 ns simulated in 36786 time points, its cycles at a 2 ps step), the spacing bench at every corner (35.9, 36.0 and 59.6 against 18; a search deck of 19.75 ns and a measurement deck of about 6.4 ns a seed, the ff search at 1.5 ps), hop_kick with the oscillator (22.3, 19.7 and 27.7 against 12; 37.0 ns for hop_kick), the divider benches together (6.4, 6.6 and 8.2 against 5), the block rows (sub line, model, comparator, comparator sense and pushing: 20.4, 15.6 and 17.8 against 10, the model bench with its two band decks at -40 and 125 C at tt and one at ss and ff taking 10.6, 7.3 and 7.6) and power (4.3 against 4), listed under run_budget in signoff/pending. This run's comparator took 77.2 CPU seconds against 67.4 in the whole run of commit 363ef2f on the same machine, so the machine ran about 15% slower than in that run, and the CPU figures of the unchanged benches rose with it. The fstep bench took 71.3, 40.8 and 104.0 CPU minutes at tt, ss and ff in the sign-off run of commit 6279665.

![Lock transient](doc/lock_transient.png)

The plot shows the retimed divider edge against the buffered reference at the TDC inputs, one point a reference cycle, from the full transistor settle at tt in the sign-off run of commit 036e11e, with the former fine DAC reference (`make lock` runs it now; it was not run with the switched-capacitor reference). doc/tuning_curve.png shows the oscillator bench's band table at tt from the same run; the range at tt was 2.036 to 5.096 GHz then and is 2.010 to 5.036 GHz now.

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending with their reasons.

## Setting up and running

The project needs the tools of the machine image it was built on: ngspice 45 with OSDI and the ASAP7 models under $PDK_ROOT, Verilator, Icarus Verilog, Yosys with read_slang, Python 3, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. Python packages are pinned in requirements.txt and installed into a virtual environment under build/.

The main job, the full transistor settle of the closed loop at the typical corner (45 reference minutes), which also writes doc/lock_transient.png:

    make lock

The tests, as CI runs them: build the logic from source, run the pytest cases, then `signoff run` on the configuration, and print the pending list:

    make check

`bash .ci/run` installs the system packages that these need and then runs `make check`.

The spacing bench at tt with its plot of the worst seed (doc/spacing.png), and its split by mismatch source at tt (doc/spacing_sources.md), which runs the bench once for each group of transistors and is not part of CI:

    make spacing
    make spacing-sources

The settled slow nodes of the fine DAC's switched-capacitor reference at every condition that a bench runs, written to benches/dac_presets.json from runs of the reference alone (eight side by side, about 6 minutes of wall clock on 8 cores in its last run). The benches start their decks from that table and stop when it was made for other reference netlists, so it is run again after a change to the reference, its clock, the replica bias or the preset deck:

    make dac_presets

A condition added to the generator is run alone with `build/venv/bin/python benches/dac_presets.py --missing`, which keeps the table's other entries when its fingerprint matches.

The fstep bench, which no row names now, runs one corner at a time from signoff/outside.toml, which includes the sign-off configuration:

    signoff sim signoff/outside.toml fstep --corner ss

## Layout of the tree

| Folder | Contents |
|---|---|
| analog/ | One subcircuit a file. Leaves are listed in signoff/hanvern.toml; dco, sub_line, sub_cell, phase_path, tdc, bb_comparator, divider, clocking and core are higher levels included by the benches |
| rtl/ | Synthesisable logic: sequencer, band search, lock detection, band hop, vernier, mode switch, registers, the phase path, and the d_cosim top (doc/logic.md) |
| benches/ | Command benches (loop, spacing, fstep (in signoff/outside.toml, out of the sign-off run), oscillator, pushing, crossing, model, logic, comparator, comparator_sense, sub_line, divider, divider_fast, hop_kick, power), the threshold draws by seed and instance path (mismatch.py), the structural check of the comparator synchronisers (cmp_synchroniser.py), the behavioural loop, block benches in benches/blocks, benches/at_crossing.sh for runs at the crossings, and the edge-time extractor |
| model/ | Loop gain design, real-number models of the oscillator, divider, TDC and sub line |
| signoff/ | Configuration, the locked limits copy and the pending list |
| tests/ | pytest cases of every bench measurement, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | Design review, open rows, crossings, design notes and plots |
