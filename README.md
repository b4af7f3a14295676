# Hanvern

Hanvern is an integer-N all-digital PLL for the ASAP7 predictive kit that delivers sixteen phases of a 3.0 to 4.0 GHz clock spaced at T/16 (15.6 ps at 4.0 GHz) for a 16x-oversampling receiver. A ring of four differential delay cells under replica bias gives the eight even phases at 2T/16 a stage. Four sub cells of the same design, loaded for 3T/16 and driven from the ring, give the eight odd phases. Each sub cell drives a replica cell, and a chopped bang-bang comparator holds the pair at 6T/16 (three ring stages) through a 6-bit trim. A 250 MHz reference, ratios of 12 to 16, a 16-stage inverter TDC with sense-amplifier flops and a proportional-integral filter with a sigma-delta dither close the loop. The supply is 0.7 V plus or minus 5% over -40 to 125 C.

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

The figures below come from one whole `bash .ci/run` on a clean clone of commit e4c8af3 (the sign-off run); the later commits change documents, pending reasons and doc/spacing.png only. Every bench that this tree left as it was gave the same figures as the sign-off run of commit 7dc4541 before it. The frequency-step row now names the cycles bench, which is not built yet. The fstep bench that ran it before stays outside the sign-off run (signoff/outside.toml), and its last figures come from the sign-off run of commit 6279665, before the cells and logic of this tree. Transistor figures are schematic (ngspice with 0.15 fF of estimated wire load on every net); nothing is drawn on this kit. The model rows come from the SystemVerilog real-number models with the real logic, fitted at each corner to short transistor runs of the same bench.

The loop bench finds its band and fine code by short transistor runs, sets its gains from the measured oscillator gain and TDC LSB, and starts about 40 ps from lock. At tt the preset is interpolated between two held runs of the loop deck on the whole codes either side of 4.0 GHz, which also give the TDC timing (doc/notes/loop_held_pair.md), and every loop figure comes from the full transistor run, whose length the behavioural loop sets (24 reference cycles at most). The tt run also compares its settle with the model started from the same state. At ss and ff the loop uses the two-run form. lock_spread_ps and start_error_ps come from the behavioural settling run fitted at that corner. Ten reference cycles on transistors follow it: the first places the second on the lock point that its TDC count shows, the reference then moves two TDC steps earlier, and the model runs the same sequence (doc/notes/loop_cycles_step_aim.md). The cycles must keep every divider count and TDC code in range and correct the step, or the bench fails.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 2.035 | 1.879 | 2.385 | oscillator |
| range_high (GHz) | at least 4.0 | 5.093 | 4.591 | 5.933 | oscillator |
| band_overlap (%) | at least 10 | 45.1 | 37.1 | 48.5 | oscillator |
| lock_typical, lock_corners (ps) | at most 10 | 2.24 (full transistor run) | 0.678 (settling run) | 0.630 (settling run) | loop |
| lock_typical_margin (ps) | at most 7 | 2.24 (full transistor run) | | | loop |
| lock_start_error (ps) | at least 30 | 37.5 (full transistor run) | 42.9 (settling run) | 41.6 (settling run) | loop |
| phase_step_agreement (%) | at most 20 | 5.1 (full transistor run against the model from the same start) | 24.5 (transistor cycles against the model) | 6.99 (transistor cycles against the model) | loop |
| freq_step_agreement (%) | at most 20 | no value, the TDC saturated in the third cycle | 21.5 | no value, the TDC saturated in the fifth cycle | cycles (not built); figures of the fstep bench, sign-off run of commit 6279665 |
| relock (ns) | at most 1000 | 654 | 558 | 538 | model |
| relock_stretch (ns, stretch) | at most 500 | 654 | 558 | 538 | model |
| vernier_settle (ns) | at most 500 | 248 | 248 | 248 | model |
| bandwidth (MHz) | 7 to 13 | 10.03 | 10.60 | 10.12 | model |
| peaking (dB) | at most 2 | 0.46 | 0.11 | 0.66 | model |
| tdc_step_agreement (%) | at most 3 | 0.63 | 0.46 | 2.02 | model |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknown | 0, 12, 0 | | | logic (no corner) |
| pushing (% of f for 1% of vdd) | at most 0.5 | 0.181 | 0.094 | 0.377 | pushing |
| crossing_ss_cold_high, crossing_ff_hot_low (GHz) | at least 4.0, at most 3.0 | 2.817, 4.109 | | | crossing (sets SS at -40 C and FF at 125 C, 0.665 V) |
| comparator_threshold (ps) | at most 3 | 0.000 | 0.000 | 0.000 | comparator |
| comparator_sense (starts not moving toward balance) | at most 0 | 0 | 0 | 0 | comparator_sense |
| spacing_trimmed (ps) | at most 5 | 12.32 | 13.07 | 25.63 | spacing (8 mismatch seeds) |
| spacing_fallback (ps) | at most 4 | 5.62 | 4.76 | 8.12 | spacing (8 mismatch seeds) |
| trim_span (%) | at least 12 | 14.75 | 13.66 | 14.99 | sub_line |
| sub_delay_balanced (ps) | at most 2 | 0.374 | 1.168 | 0.912 | sub_line |
| trim_step_ratio | at most 2 | 2.751 | 2.785 | 2.932 | sub_line (codes 24 to 40 on the 4.0 GHz band) |
| divider_ratio_errors, divider_restart_errors | 0 | 0, 0 | 0, 0 | 0, 0 | divider |
| divider_fast_errors | 0 | 0 | 0 | 0 | divider_fast |
| hop_kick (ps) | at most 10 | 40.2 | 24.0 | 24.1 | hop_kick |
| hop_hysteresis (lsb) | at least 8 | 15.7 | 8.1 | 22.5 | hop_kick |
| power (mW) | at most 32 | 5.20 | | | power |
| power_fallback (mW, stretch) | none | 5.11 | | | power |

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Highest band holding 4.0 GHz | 3 | 2 | 6 | oscillator |
| Fine LSB there (MHz, % of 4 GHz) | 7.99, 0.200 | 6.52, 0.163 | 8.44, 0.211 | oscillator |
| Preset band and fine code of the loop | 3, 43.125 | 1, 19.4375 | 5, 28.0 | loop |
| TDC LSB (ps) | 6.32 | 8.19 | 5.30 | loop |
| Loop gains KP_Q8, KI_Q12 | 29, 7 | 44, 11 | 22, 6 | loop |
| Sub-line current (mA) | 3.48 | 3.87 | 3.42 | sub_line |
| Comparator threshold, worst of 8 mismatch seeds (ps) | 0.75 | | | comparator |
| Trim codes from 16 and from 48 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | comparator_sense |
| Divider delay, input to output edge (ps) | 59.0 | 88.1 | 40.1 | divider |

The logic bench (Verilator around the real-number models, at no corner) ran its 11 cases with no failure, and the Icarus reset test found no unknown output after reset. doc/logic.md describes the logic, its register map and the cases, and doc/model.md the model bench. doc/crossings.md gives the runs at the four crossings, and doc/open_rows.md every row not met with its best figure and the attempts made on it.

The power bench holds every analog block at tt with the codes that give 4.0 GHz (band 3 from the oscillator bench, fine 43 from the loop preset), the reference at 250 MHz, the comparators strobing and all 16 phase paths into their samplers. Each supply branch of the core is fed through its own 0 V source, and the power is averaged over one reference cycle with 16 phases and then over one reference cycle after the odd gates are closed and the strobes stopped. The figures below are schematic and come from the sign-off run (11.0 ns simulated, 3734 time points, no stall, 4.0 CPU minutes against the run budget's line of 5). The line was priced at about 5 ns, which cannot hold the two whole reference cycles and the power-up. The samplers are fed from the bench supply and are not counted.

| Branch | 16 phases (mW) | Fallback (mW) | Budget (mW) |
|---|---|---|---|
| Ring core, replica bias and fine DAC | 1.296 | 1.297 | 2.0 |
| Sub line, 4 sub and 4 replica cells | 2.524 | 2.512 | 4.0 |
| Comparators | 0.036 | 0.005 | 0.1 |
| Phase paths and clock converters | 1.301 | 1.253 | 2.0 |
| Divider, retimer and prescaler | 0.031 | 0.031 | 1.0 |
| TDC, reference buffer and code drivers | 0.012 | 0.011 | 0.5 |
| Total | 5.200 | 5.108 | 9.6 |

The ring ran at 3.9999 GHz with 16 phases and at 3.9991 GHz in fallback. The sub-line bias is still settling, so its current falls by 0.5% between the two windows without any change of mode.

The spacing bench gives every transistor of the ring with its band banks and replica bias, the sub and replica cells with their banks, the comparators with the converters that feed them and the 16 phase paths one threshold draw of 15 mV sigma from each of 8 fixed seeds. For each seed the vernier logic in d_cosim runs its binary search through the four transistor comparators, and the 16 phases and then the 8 fallback phases are measured at 4.0 GHz into their samplers with the found codes. The worst trimmed spacing lands mostly on the complement odd phases, which no comparator sees, and the ring and the phase paths set the fallback error (doc/spacing.md, doc/spacing_sources.md). The fine DAC takes no draw, because with one its current moved the ring by up to half its frequency and some seeds could not reach 4.0 GHz on any band (doc/notes/spacing_dac_reference_mismatch.md, listed as fine_dac_mismatch in signoff/pending). At ff the measurement landed 2.8 to 5.0% above 4.0 GHz, and the errors there are taken against T/16 of the measured period.

![Spacings of the worst seed](doc/spacing.png)

CPU minutes of each bench at each corner in a second whole `bash .ci/run` on a clean clone of the final commit 0e57086, on 8 cores with nothing else running, with the simulated time of the benches that print it. That run gave every figure of the sign-off run of commit e4c8af3 again. Every bench of the run shares the cores, so a bench takes more CPU than when run alone, and more again on a loaded machine (the run of e4c8af3, whose first minute overlapped a stopped earlier attempt, gave the loop 49.3, 31.4 and 50.3 and the spacing bench 33.6, 33.9 and 50.3).

| Bench | tt | ss | ff | Simulated ns (tt, ss, ff) |
|---|---|---|---|---|
| loop | 40.5 | 22.9 | 40.9 | 131.6, 97.5, 97.4 |
| spacing | 23.6 | 23.6 | 39.2 | 209.0, 225.0, 209.0 |
| oscillator | 7.8 | 6.1 | 9.6 | 40.7, 53.2, 32.9 |
| hop_kick | 7.8 | 7.1 | 12.0 | 35.2 each |
| divider | 4.7 | 4.7 | 6.5 | |
| divider_fast | 1.7 | 2.0 | 2.2 | |
| power | 3.0 | | | 11.0 |
| model | 2.4 | 2.1 | 2.6 | |
| comparator_sense | 2.1 | 1.8 | 2.4 | |
| sub_line | 2.7 | 2.5 | 2.9 | 25.8 each |
| comparator | 1.0 | 0.1 | 0.1 | |
| pushing | 0.4 | 0.4 | 0.4 | |
| crossing | 0.3 | | | |
| logic | 0.2 | | | |

That run took 53.0 minutes of wall clock (spec 47.1 minutes, faults 5.0, the rest building and the pytest cases) and 290 CPU minutes of benches, within the plan's budget of about 430 and the 120 minutes that CI allows, and no job took over 45 CPU minutes. The tt and ff loops and the ff spacing bench set the wall time. Over their lines in the plan's run budget are the ff loop (40.9 against 28), the spacing bench at every corner (against 18), hop_kick at ff (12.0 against 8) and the divider benches together (6.4, 6.7 and 8.7 against 6), listed under run_budget in signoff/pending. The spacing bench simulates a search deck of 19.75 ns and a measurement deck of about 6.4 ns a seed, and its ff search runs at a 1.5 ps step because it stalled at 2 ps. The sub_line bench gained the trim sweep of codes 24 to 40 (10.8 ns in one deck after one power-up). Saving only the vectors read does not shorten a run: 4 ns of the tt loop deck took 68.1 CPU seconds with every vector kept and 68.7 with the two that the bench reads (two runs side by side on a copy of the deck of the sign-off run of commit 7dc4541). The fstep bench took 71.3, 40.8 and 104.0 CPU minutes at tt, ss and ff in the sign-off run of commit 6279665.

The sign-off run ended in SIGNOFF OPEN (spec 25 of 41 items passed, faults 1 of 3), and every item that failed is on signoff/pending.

![Lock transient](doc/lock_transient.png)

The plot shows the retimed divider edge against the buffered reference at the TDC inputs, one point a reference cycle, from the loop bench at tt in the sign-off run. doc/tuning_curve.png shows the oscillator bench's band table at tt from the same run.

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending with their reasons.

## Setting up and running

The project needs the tools of the machine image it was built on: ngspice 45 with OSDI and the ASAP7 models under $PDK_ROOT, Verilator, Icarus Verilog, Yosys with read_slang, Python 3, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. Python packages are pinned in requirements.txt and installed into a virtual environment under build/.

The main job, the closed transistor loop at the typical corner, which also writes doc/lock_transient.png:

    make lock

The tests, as CI runs them: build the logic from source, run the pytest cases, then `signoff run` on the configuration, and print the pending list:

    make check

`bash .ci/run` installs the system packages that these need and then runs `make check`.

The spacing bench at tt with its plot of the worst seed (doc/spacing.png), and its split by mismatch source at tt (doc/spacing_sources.md), which runs the bench once for each group of transistors and is not part of CI:

    make spacing
    make spacing-sources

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
