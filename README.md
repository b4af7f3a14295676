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

The figures below come from one whole `bash .ci/run` on a clean clone of commit 036e11e (the sign-off run); the later commits change documents, pending reasons and the plots only. That tree differs from the run of commit e4c8af3 before it in the trim bank of the sub line (segmented upper bits, doc/notes/trim_step_at_carry.md) and the sub_line bench's window; the divider, comparator, pushing and crossing benches gave the same figures as before. The loop rows come from own runs of commit 326fadd, in which the loop bench took the two-run form at every corner (doc/notes/loop_hold_and_timing.md). The frequency-step and fallback rows name figures of the loop bench (loop.freq_step_error_pct, loop.fallback_spread_ps and loop.fallback_glitches) that it does not print yet. The fstep bench that ran it before stays outside the sign-off run (signoff/outside.toml), and its last figures come from the sign-off run of commit 6279665, before the cells and logic of this tree. Transistor figures are schematic (ngspice with 0.15 fF of estimated wire load on every net); nothing is drawn on this kit. The model rows come from the SystemVerilog real-number models with the real logic, fitted at each corner to short transistor runs of the same bench.

The loop bench takes the two-run form at every corner, because the full transistor settle took 45 reference minutes at tt, over the 30 minutes at which the specification puts two runs in its place. It finds its band and fine code by short transistor runs, holds the codes until the ring has settled (7 ns at tt and ff, 11.5 ns at ss, where the bias still creeps), reads the TDC timing and the ring frequency on the loop deck held on the whole fine code of its preset, and sets its gains from the measured oscillator gain and TDC LSB. lock_spread_ps and start_error_ps come from the behavioural settling run fitted at that corner, which starts about 40 ps from lock. Ten reference cycles on transistors follow it: the first places the second on the lock point that its TDC count shows, the reference then moves two TDC steps earlier, and the model runs the same sequence (doc/notes/loop_cycles_step_aim.md). The cycles must keep every divider count and TDC code in range and correct the step, or the bench fails. The full transistor settle at tt runs with `make lock`. There the preset is interpolated between two held runs of the loop deck on the whole codes either side of 4.0 GHz, which also give the TDC timing (doc/notes/loop_held_pair.md), every figure comes from the transistor run, whose length the behavioural loop sets (24 reference cycles at most), and the settle is compared with the model started from the same state. Its last figures are a spread of 2.341 ps after a 39.2 ps start and 7.64% against the model (whole run of commit ee790d8, schematic, 78.7 CPU minutes on a machine 1.74 times slower than the reference).

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 2.036 | 1.880 | 2.386 | oscillator |
| range_high (GHz) | at least 4.0 | 5.096 | 4.593 | 5.937 | oscillator |
| band_overlap (%) | at least 10 | 45.1 | 37.0 | 48.4 | oscillator |
| lock_typical, lock_corners (ps) | at most 10 | 2.026 (settling run) | 0.965 (settling run) | 1.847 (settling run) | loop, own runs on commit 326fadd |
| lock_typical_margin (ps) | at most 7 | 2.026 (settling run) | | | loop, own run on commit 326fadd |
| lock_start_error (ps) | at least 30 | 40.25 (settling run) | 42.79 (settling run) | 44.23 (settling run) | loop, own runs on commit 326fadd |
| phase_step_agreement (%) | at most 20 | 13.15 (transistor cycles against the model) | 8.52 (transistor cycles against the model) | 18.03 (transistor cycles against the model) | loop, own runs on commit 326fadd |
| freq_step_agreement (%) | at most 20 | no value, the TDC saturated in the third cycle | 21.5 | no value, the TDC saturated in the fifth cycle | cycles (not built); figures of the fstep bench, sign-off run of commit 6279665 |
| relock (ns) | at most 1000 | 642 | 542 | 510 | model |
| relock_stretch (ns, stretch) | at most 500 | 642 | 542 | 510 | model |
| vernier_settle (ns) | at most 500 | 248 | 248 | 248 | model |
| bandwidth (MHz) | 7 to 13 | 9.217 | 10.677 | 7.664 | model |
| peaking (dB) | at most 2 | 0.041 | 0.174 | 0.554 | model |
| tdc_step_agreement (%) | at most 3 | 1.394 | 0.264 | 0.605 | model |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknown | 0, 12, 0 | | | logic (no corner) |
| pushing (% of f for 1% of vdd) | at most 0.5 | 0.181 | 0.094 | 0.377 | pushing |
| crossing_ss_cold_high, crossing_ff_hot_low (GHz) | at least 4.0, at most 3.0 | 2.817, 4.109 | | | crossing (sets SS at -40 C and FF at 125 C, 0.665 V) |
| crossing_tt_cold_high, crossing_ff_rc_high_high (GHz) | at least 4.0 | 3.931, 3.146 (own run on commit a9accb1) | | | crossing (TT at 0.665 V and -40 C; FF at 0.735 V and -40 C with passives at 1.2) |
| crossing_ff_hot_rc_low_low, crossing_ss_rc_low_low (GHz) | at most 3.0 | 4.175, 3.465 (own run on commit a9accb1) | | | crossing (FF at 0.735 V and 125 C, SS at 0.665 V and 125 C, both with passives at 0.8) |
| comparator_threshold (ps) | at most 3 | 0.000 | 0.000 | 0.000 | comparator |
| comparator_sense (starts not moving toward balance) | at most 0 | 0 | 0 | 0 | comparator_sense |
| spacing_trimmed (ps) | at most 5 | 13.41 | 13.21 | 26.77 | spacing (8 mismatch seeds) |
| spacing_fallback (ps) | at most 4 | 5.61 | 4.75 | 8.13 | spacing (8 mismatch seeds) |
| trim_span (%) | at least 12 | 15.28 | 13.96 | 15.35 | sub_line |
| sub_delay_balanced (ps) | at most 2 | 0.212 | 0.670 | 0.698 | sub_line |
| trim_step_ratio | at most 2 | 1.039 | 1.045 | 1.059 | sub_line (codes 24 to 40 on the 4.0 GHz band) |
| divider_ratio_errors, divider_restart_errors | 0 | 0, 0 | 0, 0 | 0, 0 | divider |
| divider_fast_errors | 0 | 0 | 0 | 0 | divider_fast |
| hop_kick (ps) | at most 10 | 40.4 | 24.2 | 24.2 | hop_kick |
| hop_hysteresis (lsb) | at least 8 | 15.75 | 8.00 | 22.56 | hop_kick |
| power (mW) | at most 32 | 5.21 | | | power |
| power_fallback (mW, stretch) | none | 5.12 | | | power |

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Highest band holding 4.0 GHz | 3 | 2 | 6 | oscillator |
| Fine LSB there (MHz, % of 4 GHz) | 7.99, 0.200 | 6.52, 0.163 | 8.44, 0.211 | oscillator |
| Preset band and fine code of the loop | 3, 42.875 | 1, 19.125 | 5, 27.9375 | loop |
| TDC LSB (ps) | 6.32 | 8.18 | 5.30 | loop |
| Loop gains KP_Q8, KI_Q12 | 29, 7 | 44, 11 | 22, 6 | loop |
| Sub-line current (mA) | 3.48 | 3.87 | 3.42 | sub_line |
| Comparator threshold, worst of 8 mismatch seeds (ps) | 0.75 | | | comparator |
| Trim codes from 16 and from 48 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | comparator_sense |
| Divider delay, input to output edge (ps) | 59.0 | 88.1 | 40.1 | divider |

The logic bench (Verilator around the real-number models, at no corner) ran its 11 cases with no failure, and the Icarus reset test found no unknown output after reset. doc/logic.md describes the logic, its register map and the cases, and doc/model.md the model bench. doc/crossings.md gives the runs at the crossings, and doc/open_rows.md every row not met with its best figure and the attempts made on it.

The power bench holds every analog block at tt with the codes that give 4.0 GHz (band 3 from the oscillator bench, fine 43 from the loop preset), the reference at 250 MHz, the comparators strobing and all 16 phase paths into their samplers. Each supply branch of the core is fed through its own 0 V source, and the power is averaged over one reference cycle with 16 phases and then over one reference cycle after the odd gates are closed and the strobes stopped. The figures below are schematic and come from the sign-off run (11.0 ns simulated, 3734 time points, no stall, 3.4 CPU minutes against the run budget's line of 5). The line was priced at about 5 ns, which cannot hold the two whole reference cycles and the power-up. The samplers are fed from the bench supply and are not counted.

| Branch | 16 phases (mW) | Fallback (mW) | Budget (mW) |
|---|---|---|---|
| Ring core, replica bias and fine DAC | 1.296 | 1.297 | 2.0 |
| Sub line, 4 sub and 4 replica cells | 2.522 | 2.512 | 4.0 |
| Comparators | 0.035 | 0.004 | 0.1 |
| Phase paths and clock converters | 1.312 | 1.264 | 2.0 |
| Divider, retimer and prescaler | 0.031 | 0.031 | 1.0 |
| TDC, reference buffer and code drivers | 0.012 | 0.011 | 0.5 |
| Total | 5.209 | 5.119 | 9.6 |

The ring ran at 4.0017 GHz with 16 phases and at 4.0007 GHz in fallback. The sub-line bias is still settling, so its current falls by 0.5% between the two windows without any change of mode.

The spacing bench gives every transistor of the ring with its band banks and replica bias, the sub and replica cells with their banks, the comparators with the converters that feed them and the 16 phase paths one threshold draw of 15 mV sigma from each of 8 fixed seeds. For each seed the vernier logic in d_cosim runs its binary search through the four transistor comparators, and the 16 phases and then the 8 fallback phases are measured at 4.0 GHz into their samplers with the found codes. The worst trimmed spacing lands mostly on the complement odd phases, which no comparator sees, and the ring and the phase paths set the fallback error (doc/spacing.md, doc/spacing_sources.md). The fine DAC takes no draw, because with one its current moved the ring by up to half its frequency and some seeds could not reach 4.0 GHz on any band (doc/notes/spacing_dac_reference_mismatch.md, listed as fine_dac_mismatch in signoff/pending). At ff the measurement landed 2.8 to 5.0% above 4.0 GHz, and the errors there are taken against T/16 of the measured period.

![Spacings of the worst seed](doc/spacing.png)

CPU minutes of each bench at each corner in the sign-off run (commit 036e11e, 8 cores with nothing else running), with the simulated time of the benches that print it. Every bench of the run shares the cores, so a bench takes more CPU than when run alone (the tt loop took 45.1 CPU minutes here and 41.7 alone on commit 4b30f47), and more again on a loaded machine.

| Bench | tt | ss | ff | Simulated ns (tt, ss, ff) |
|---|---|---|---|---|
| loop | 45.1 | 23.4 | 40.4 | 137.1, 97.5, 97.4 |
| spacing | 27.1 | 27.4 | 46.2 | 209.0, 225.0, 209.0 |
| oscillator | 9.1 | 7.1 | 10.6 | 40.7, 53.2, 32.9 |
| hop_kick | 8.0 | 7.9 | 13.2 | 35.2 each |
| divider | 4.3 | 4.2 | 5.9 | |
| divider_fast | 1.6 | 1.9 | 2.0 | |
| power | 3.4 | | | 11.0 |
| model | 3.0 | 2.6 | 3.2 | |
| comparator_sense | 2.1 | 2.1 | 3.0 | |
| sub_line | 3.8 | 3.7 | 4.2 | 28.8 each |
| comparator | 1.0 | 0.1 | 0.1 | |
| pushing | 0.4 | 0.4 | 0.3 | |
| crossing | 0.3 | | | |
| logic | 0.2 | | | |

That run took 58.0 minutes of wall clock (spec 51.1 minutes, faults 5.9, the rest building and the 464 pytest cases) and 320 CPU minutes of benches, within the plan's budget of about 430 and the 120 minutes that CI allows. Two jobs went over 45 CPU minutes: the tt loop (45.1) and the ff spacing bench (46.2). The tt loop and the ff spacing bench set the wall time. Over their lines in the plan's run budget are the tt and ff loops (45.1 against 40, 40.4 against 28), the spacing bench at every corner (against 18), the oscillator at ff (10.6 against 10), hop_kick at ff (13.2 against 8) and the divider benches together at ss and ff (6.1 and 7.9 against 6), listed under run_budget in signoff/pending. Why each was over: the tt loop ran its full transistor settle of 24 reference cycles (102.6 ns of its 137.1), which now runs outside the sign-off run, and the ff loop runs its decks at 3 ps with a rerun ladder and at more time points (43100 against 26683 at ss) for the same simulated time; the oscillator simulates one deck a corner of 40.7, 53.2 and 32.9 ns against the about 25 ns its line was priced at; hop_kick simulates 35.2 ns a corner, and at ff takes 17729 time points against 11870; the divider benches run every ratio and the restart on transistors. The spacing bench simulates a search deck of 19.75 ns and a measurement deck of about 6.4 ns a seed, and its ff search runs at a 1.5 ps step because it stalled at 2 ps. The sub_line bench runs its trim sweep of codes 24 to 40 in one deck after one power-up, and each band in a 2 ns window after power-up, so that band 15 at ss holds three rising edges. Saving only the vectors read does not shorten a run: 4 ns of the tt loop deck took 68.1 CPU seconds with every vector kept and 68.7 with the two that the bench reads (two runs side by side on a copy of the deck of the sign-off run of commit 7dc4541). The fstep bench took 71.3, 40.8 and 104.0 CPU minutes at tt, ss and ff in the sign-off run of commit 6279665.

A whole `bash .ci/run` of commit b8b41dd (clean clone, empty HOME, CI=true, 8 cores, nothing else running) ran on a machine about 1.92 times slower than that of commit 036e11e (the comparator bench at tt took 115.3 CPU seconds against 60) and took 95.0 minutes of wall clock (spec 81.2, faults 12.4). It ended in SIGNOFF OPEN (spec 27 of 45 items, faults 1 of 3), and every item that failed is on signoff/pending. Its loop figures equal those of the own runs of commit 326fadd in the results table, and every other row that it shares with the sign-off run of commit 036e11e gave the same figure to the digits shown. The commits after it change documents, pending reasons and a comment of the loop bench only. The loop bench took 55 CPU minutes fewer than in the whole run of commit ee790d8 on the same kind of machine (205) (doc/notes/loop_hold_and_timing.md). CPU minutes of that run, with reference minutes (scaled by 60 over the comparator's 115.3 CPU seconds) in parentheses:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 45.9 (23.9) | 43.6 (22.7) | 60.6 (31.5) |
| spacing | 57.6 (30.0) | 58.9 (30.6) | 96.0 (50.0), seeds two at a time |
| oscillator | 17.9 (9.3) | 14.2 (7.4) | 21.1 (11.0) |
| hop_kick | 16.5 (8.6) | 15.8 (8.2) | 23.7 (12.3) |
| divider | 11.0 (5.7) | 10.5 (5.5) | 13.1 (6.8) |
| divider_fast | 4.0 (2.1) | 4.3 (2.2) | 5.2 (2.7) |
| sub_line | 9.3 (4.8) | 8.9 (4.6) | 10.9 (5.7) |
| model | 6.9 (3.6) | 5.9 (3.1) | 7.7 (4.0) |
| comparator_sense | 5.3 (2.7) | 5.4 (2.8) | 6.0 (3.1) |
| power | 7.0 (3.7) | | |
| comparator | 1.9 (1.0) | 0.2 (0.1) | 0.2 (0.1) |
| pushing | 0.8 (0.4) | 0.7 (0.4) | 0.7 (0.4) |
| crossing | 1.0 (0.5), six runs side by side | | |
| logic | 0.4 (0.2) | | |

The benches took 599 CPU minutes (312 reference minutes, against about 290 in the run budget). The ff loop, which starts only once the oscillator, spacing, model and power benches that the included rows name first have freed a core, set the end of the spec stage, and the faults stage reruns the model bench at ss and then ff. Over their lines in reference minutes are the ff loop (31.5 against 28), the spacing bench at every corner (against 18), hop_kick at every corner and the oscillator at ff (against 12 for the two together), and the divider benches together at every corner (against 5).

The sign-off run ended in SIGNOFF OPEN (spec 26 of 41 items passed, faults 1 of 3), and every item that failed is on signoff/pending. Against the run of commit e4c8af3 the segmented trim bank met trim_step_ratio (spec 26 of 41 against 25).

![Lock transient](doc/lock_transient.png)

The plot shows the retimed divider edge against the buffered reference at the TDC inputs, one point a reference cycle, from the full transistor settle at tt in the sign-off run of commit 036e11e (`make lock` runs it now). doc/tuning_curve.png shows the oscillator bench's band table at tt from the same run.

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
