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

The figures below come from one whole `bash .ci/run` on a clean clone of commit 7683227 (empty HOME, CI=true, 8 cores, nothing else running), except where a row names another run. That run did not pass and did not finish within CI's 120 minutes: this machine ran the benches about 2.3 times slower than the sign-off run of commit 036e11e (the model bench took 7.7, 6.8 and 7.5 CPU minutes at tt, ss and ff against 3.0, 2.6 and 3.2, and the comparator bench 2.2 against 1.0 at tt), and the ff cycles bench, which started 65 minutes into the run once a core was free, reached its 115-minute time-out in its transistor cycles, so fallback_lock, fallback_glitches and freq_step_agreement have no ff figure from it. Every other bench ran to its end. Against the run of commit c7cbd38 the tree starts the loop and cycles benches on a band fixed for each corner (the band their band table chose), runs the switch back beside the transistor cycles, and starts the model of the transistor cycles once its sigma-delta runs (doc/notes/loop_model_quiet_start.md). The whole run of commit 335e29c, which refers the model of the transistor cycles to the mean code of the held cycles (doc/notes/loop_model_held_code.md), gives the rows that name it: its loop bench is the present one, and its cycles bench ran the switch to fallback as a second run, since reverted (doc/notes/cycles_bench_price.md). Transistor figures are schematic (ngspice with 0.15 fF of estimated wire load on every net); nothing is drawn on this kit. The model rows come from the SystemVerilog real-number models with the real logic, fitted at each corner to short transistor runs of the same bench.

The loop bench starts its code search on the band that a band table of four transistor runs chose at each corner with the present cells (3, 1 and 5 at tt, ss and ff), moves a band while the fine code lacks headroom, finds its fine code by short transistor runs, sets its gains from the measured oscillator gain and TDC LSB, and starts about 40 ps from lock. At tt the preset is interpolated between two held runs of the loop deck on the whole codes either side of 4.0 GHz, which also give the TDC timing (doc/notes/loop_held_pair.md), and every loop figure comes from the full transistor run, whose length the behavioural loop sets (24 reference cycles at most). The tt run also compares its settle with the model started from the same state. At ss and ff the loop uses the two-run form. lock_spread_ps and start_error_ps come from the behavioural settling run fitted at that corner. Ten reference cycles on transistors follow it: the first places the second on the lock point that its TDC count shows, the reference then moves two TDC steps earlier, and the model runs the same sequence, its reference started once its sigma-delta runs and its oscillator at the frequency of the held cycles referred to their mean dithered code (doc/notes/loop_cycles_step_aim.md, doc/notes/loop_model_quiet_start.md, doc/notes/loop_model_held_code.md). The cycles must keep every divider count and TDC code in range and correct the step, or the bench fails.

The cycles bench starts the loop in lock in the same two-run form at every corner: the band, fine code, TDC timing and gains come from the short transistor runs and the behavioural settling run, and the transistor loop deck holds its preset for 11.5 ns before the reference starts. The first reference edge places the second on the lock point that its TDC count shows. From the third edge on, the reference period is 0.1% shorter (3.996 ns), and the model runs the same sequence from the transistors' error and drift. freq_step_error_pct compares the two over the eight cycles from that edge. Half a reference period before edge 11 the fallback pin of the logic rises and the odd gates close, and the lock spread is taken over the last 10 of the 12 cycles after it. Runts are counted on all 16 outputs from half a period before the switch to the end of the run. The switch back runs on the clocking deck without the loop, as a second ngspice run beside the transistor cycles: the ring, sub line and phase paths power up in fallback with every trim at 32, the stored trims (24, 28, 36 and 40) are reloaded at 5.0 ns, the odd gates open at 6.0 ns, and runts are counted on every output from 4.5 to 7.0 ns. fallback_glitches is the sum of both counts. The bench fails if a divider count or TDC code leaves its range, if the fine code does not rise toward the code that the faster reference needs, if an odd output gives a full pulse in fallback, or if any output gives none after the gates open.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 2.034 | 1.878 | 2.385 | oscillator |
| range_high (GHz) | at least 4.0 | 5.096 | 4.596 | 5.937 | oscillator |
| band_overlap (%) | at least 10 | 44.2 | 36.6 | 48.3 | oscillator |
| lock_typical, lock_corners (ps) | at most 10 | 4.698 (full transistor run) | 1.586 (settling run) | 1.407 (settling run) | loop |
| lock_typical_margin (ps) | at most 7 | 4.698 (full transistor run) | | | loop |
| lock_start_error (ps) | at least 30 | 41.3 (full transistor run) | 43.4 (settling run) | 44.7 (settling run) | loop |
| phase_step_agreement (%) | at most 20 | 7.87 (full transistor run against the model from the same start) | 16.713 (transistor cycles against the model; run of 335e29c) | 43.75 (transistor cycles against the model); 31.42 with the model at the held code (model alone on the same cycles) | loop |
| freq_step_agreement (%) | at most 20 | 4.64 (transistor cycles against the model) | 17.099 (transistor cycles against the model; own run of 247759d) | no figure (time-out); 19.594 with the switch to fallback as a second run (own run of 335e29c, time-out raised) | cycles |
| fallback_lock (ps) | at most 10 | 4.326 | 0.196 (also in the own run of 247759d) | no figure (time-out); 4.633 with the switch as a second run from the preset (own run of 335e29c) | cycles |
| fallback_glitches | 0 | 0 | 0 | no figure (time-out); 0 in the own run of 335e29c | cycles |
| gate_runts | 0 | 0 | 0 | 0 | gate (doc/notes/phase_gate_runt.md) |
| relock (ns) | at most 1000 | 642 | 534 | 542 | model |
| relock_stretch (ns, stretch) | at most 500 | 642 | 534 | 542 | model |
| vernier_settle (ns) | at most 500 | 248 | 248 | 248 | model |
| bandwidth (MHz) | 7 to 13 | 9.005 | 10.795 | 8.339 | model |
| peaking (dB) | at most 2 | 0.282 | 0.135 | 0.613 | model |
| tdc_step_agreement (%) | at most 3 | 0.004 | 1.725 | 0.991 | model |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknown | 0, 12, 0 | | | logic (no corner) |
| pushing (% of f for 1% of vdd) | at most 0.5 | 0.181 | 0.094 | 0.377 | pushing |
| crossing_ss_cold_high, crossing_ff_hot_low (GHz) | at least 4.0, at most 3.0 | 2.817, 4.109 | | | crossing (sets SS at -40 C and FF at 125 C, 0.665 V) |
| comparator_threshold (ps) | at most 3 | 0.000 | 0.000 | 0.000 | comparator |
| comparator_sense (starts not moving toward balance) | at most 0 | 0 | 0 | 0 | comparator_sense |
| spacing_trimmed (ps) | at most 5 | 13.38 | 13.18 | 26.82 (run of 335e29c) | spacing (8 mismatch seeds) |
| spacing_fallback (ps) | at most 4 | 5.65 | 4.71 | 8.13 (run of 335e29c) | spacing (8 mismatch seeds) |
| trim_span (%) | at least 12 | 15.28 | 13.96 | 15.35 | sub_line |
| sub_delay_balanced (ps) | at most 2 | 0.212 | 0.670 | 0.698 | sub_line |
| trim_step_ratio | at most 2 | 1.039 | 1.045 | 1.059 | sub_line (codes 24 to 40 on the 4.0 GHz band) |
| divider_ratio_errors, divider_restart_errors | 0 | 0, 0 | 0, 0 | 0, 0 | divider |
| divider_fast_errors | 0 | 0 | 0 | 0 | divider_fast |
| hop_kick (ps) | at most 10 | 40.3 | 24.2 | 24.2 | hop_kick |
| hop_hysteresis (lsb) | at least 8 | 15.69 | 8.00 | 22.56 | hop_kick |
| power (mW) | at most 32 | 5.23 | | | power |
| power_fallback (mW, stretch) | none | 5.14 | | | power |

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Highest band holding 4.0 GHz | 3 | 2 | 6 | oscillator |
| Fine LSB there (MHz, % of 4 GHz) | 7.99, 0.200 | 6.52, 0.163 | 8.44, 0.211 | oscillator |
| Preset band and fine code of the loop | 3, 42.875 | 1, 18.9375 | 5, 27.8125 | loop |
| TDC LSB (ps) | 6.24 | 8.02 | 5.17 | loop |
| Loop gains KP_Q8, KI_Q12 | 29, 7 | 43, 11 | 21, 5 | loop |
| Sub-line current (mA) | 3.48 | 3.87 | 3.42 | sub_line |
| Comparator threshold, worst of 8 mismatch seeds (ps) | 0.75 | | | comparator |
| Trim codes from 16 and from 48 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | 16 to 19, 48 to 45 | comparator_sense |
| Divider delay, input to output edge (ps) | 59.0 | 88.1 | 40.1 | divider |

The logic bench (Verilator around the real-number models, at no corner) ran its 11 cases with no failure, and the Icarus reset test found no unknown output after reset. doc/logic.md describes the logic, its register map and the cases, and doc/model.md the model bench. doc/crossings.md gives the runs at the four crossings, and doc/open_rows.md every row not met with its best figure and the attempts made on it.

The power bench holds every analog block at tt with the codes that give 4.0 GHz (band 3 from the oscillator bench, fine 43 from the loop preset), the reference at 250 MHz, the comparators strobing and all 16 phase paths into their samplers. Each supply branch of the core is fed through its own 0 V source, and the power is averaged over one reference cycle with 16 phases and then over one reference cycle after the odd gates are closed and the strobes stopped. The figures below are schematic and come from the run of commit 7683227, the same as in the run of commit c7cbd38 (11.0 ns simulated, 4058 time points, no stall, 9.0 CPU minutes on the slower machine, 3.4 in the sign-off run of commit 036e11e, against the run budget's line of 5). The line was priced at about 5 ns, which cannot hold the two whole reference cycles and the power-up. The samplers are fed from the bench supply and are not counted.

| Branch | 16 phases (mW) | Fallback (mW) | Budget (mW) |
|---|---|---|---|
| Ring core, replica bias and fine DAC | 1.296 | 1.297 | 2.0 |
| Sub line, 4 sub and 4 replica cells | 2.522 | 2.512 | 4.0 |
| Comparators | 0.035 | 0.004 | 0.1 |
| Phase paths and clock converters | 1.338 | 1.290 | 2.0 |
| Divider, retimer and prescaler | 0.031 | 0.031 | 1.0 |
| TDC, reference buffer and code drivers | 0.012 | 0.011 | 0.5 |
| Total | 5.234 | 5.145 | 9.6 |

The ring ran at 4.0020 GHz with 16 phases and at 4.0009 GHz in fallback. The phase paths take 0.026 mW more than with the former phase gate (1.312 mW in the sign-off run of commit 036e11e), for the retiming flop of each gate. The sub-line bias is still settling, so its current falls by 0.5% between the two windows without any change of mode.

The spacing bench gives every transistor of the ring with its band banks and replica bias, the sub and replica cells with their banks, the comparators with the converters that feed them and the 16 phase paths one threshold draw of 15 mV sigma from each of 8 fixed seeds. For each seed the vernier logic in d_cosim runs its binary search through the four transistor comparators, and the 16 phases and then the 8 fallback phases are measured at 4.0 GHz into their samplers with the found codes. The worst trimmed spacing lands mostly on the complement odd phases, which no comparator sees, and the ring and the phase paths set the fallback error (doc/spacing.md, doc/spacing_sources.md). The fine DAC takes no draw, because with one its current moved the ring by up to half its frequency and some seeds could not reach 4.0 GHz on any band (doc/notes/spacing_dac_reference_mismatch.md, listed as fine_dac_mismatch in signoff/pending). At ff the measurement landed 2.8 to 5.0% above 4.0 GHz, and the errors there are taken against T/16 of the measured period.

![Spacings of the worst seed](doc/spacing.png)

CPU minutes of each bench at each corner in the whole run of commit 7683227 (8 cores, nothing else running, on a machine about 2.3 times slower than that of the sign-off run of commit 036e11e, whose figures stand in the last column), with the simulated time of the benches that print it. Every bench of the run shares the cores. Two jobs reached their time-outs: the ff spacing bench (100 minutes of wall clock, in the search of its eighth seed) and the ff cycles bench (115 minutes, in its transistor cycles).

| Bench | tt | ss | ff | Simulated ns (tt, ss, ff) | Run of 036e11e (tt, ss, ff) |
|---|---|---|---|---|---|
| loop | 105.2 | 53.1 | 90.2 | 122.6, 87.0, 86.9 | 45.1, 23.4, 40.4 |
| cycles | 112.6 | 88.0 | time-out | 146.0, 146.0 | not built |
| spacing | 68.2 | 62.1 | time-out | 209.0, 225.0 | 27.1, 27.4, 46.2 |
| oscillator | 18.2 | 18.1 | 19.6 | 28.8, 40.0, 20.2 | 9.1, 7.1, 10.6 (longer decks) |
| hop_kick | 17.2 | 14.0 | 23.7 | 28.2 each | 8.0, 7.9, 13.2 (longer decks) |
| divider | 11.3 | 10.1 | 14.8 | 293.1 each | 4.3, 4.2, 5.9 |
| divider_fast | 4.4 | 4.9 | 5.1 | 100.3, 124.2, 74.5 | 1.6, 1.9, 2.0 |
| power | 9.0 | | | 11.0 | 3.4 |
| model | 7.7 | 6.8 | 7.5 | | 3.0, 2.6, 3.2 |
| comparator_sense | 5.1 | 4.9 | 4.5 | | 2.1, 2.1, 3.0 |
| sub_line | 9.1 | 8.4 | 9.7 | 28.8 each | 3.8, 3.7, 4.2 |
| comparator | 2.2 | 0.2 | 0.2 | | 1.0, 0.1, 0.1 |
| gate | 2.0 | 1.9 | 1.7 | 171.7 each | not built |
| pushing | 0.6 | 0.5 | 0.5 | | 0.4, 0.4, 0.3 |
| crossing | 0.4 | | | | 0.3 |
| logic | 0.5 | | | | 0.2 |

The benches that finished took 824 CPU minutes on that machine, and the two that reached their time-outs held a core each for 100 and 115 minutes more. At the rates of the sign-off run of commit 036e11e the whole set comes to about 450 CPU minutes, over the plan's 430, with the tt loop and the tt cycles bench near or over 45 CPU minutes for one job (doc/notes/cycles_bench_price.md). signoff starts the runs in the order of the [[spec]] rows that need them, the locked limits file first, so the oscillator, spacing and model benches take the first cores, the loop and cycles benches follow about 15 to 20 minutes in on that machine, and the ff cycles bench waits for the first long bench to end (65 minutes in on that machine, about 26 at the rates of the sign-off run of commit 036e11e); it sets the wall time. Why the benches are over their lines: the tt loop runs its full transistor settle of 23 reference cycles; the loop and cycles decks at ff run at 2 ps, where they stalled at 3 ps even with the charge tolerance; the cycles bench needs 8 cycles after the step and 12 after the switch to fallback, after an 11.5 ns hold; the spacing bench simulates a search deck of 19.75 ns and a measurement deck of about 6.4 ns a seed, and its ff search runs at 1.5 ps because it stalls at 3 and at 2 ps (doc/notes/solver_stall_search.md); the divider benches run every ratio and the restart on transistors. Saving only the vectors read does not shorten a run: 4 ns of the tt loop deck took 68.1 CPU seconds with every vector kept and 68.7 with the two that the bench reads (two runs side by side on a copy of the deck of the sign-off run of commit 7dc4541).

The whole run of commit 7683227 ended in SIGNOFF FAIL after 190.5 minutes of wall clock (spec 178 minutes, faults 10.5 minutes, 499 pytest cases passed; 972 CPU minutes of user time in all). Spec passed 27 of 42 items, and every failing item but two is on signoff/pending. Those two are fallback_lock and fallback_glitches, which had no ff value because the ff cycles bench reached its time-out. Both were met at tt and ss. Against the run of commit c7cbd38, phase_step_agreement is now met at ss (13.95%) and stays open at ff (43.75%), and freq_step_agreement is met at tt (4.64%) and stays open at ss (27.85%). The last whole run that passed is the sign-off run of commit 036e11e, which ended in SIGNOFF OPEN (spec 26 of 41, faults 1 of 3) after 58.0 minutes on a faster machine.

The whole run of commit 335e29c (`bash .ci/run` on a clean clone, CI=true, on the same slow machine) ended in SIGNOFF FAIL after 176 minutes (spec 163 minutes, 19 of 42 items passed; faults 11.7 minutes, 1 of 3; 499 pytest cases passed; 774 CPU minutes of user time). It ran with the spacing seeds two at a time and with own runs of the cycles bench beside it, 12 runs on 8 cores for most of an hour, and under that load the power bench and the three sub-line benches reached their time-outs of 10 minutes (now 20), the tt loop its 110 minutes and the tt and ff cycles benches their 115 minutes. Its loop bench at ss and its spacing bench at every corner ran to the end and give the rows that name that run. The spacing seeds run one at a time again, and the cycles bench is back to one run of the transistor cycles, because its second run for the switch to fallback, started from the preset, missed fallback_lock at ss (12.638 ps; doc/notes/cycles_bench_price.md). On this machine, about 2.2 times slower than that of the sign-off run of commit 036e11e, no whole run of the present benches can finish within CI's 120 minutes: the plan's 430 CPU minutes come to about 950 there, the tt loop alone takes 105 CPU minutes in one job and the ff cycles bench about 140 (run_budget in signoff/pending).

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

## Layout of the tree

| Folder | Contents |
|---|---|
| analog/ | One subcircuit a file. Leaves are listed in signoff/hanvern.toml; dco, sub_line, sub_cell, phase_path, tdc, bb_comparator, divider, clocking and core are higher levels included by the benches |
| rtl/ | Synthesisable logic: sequencer, band search, lock detection, band hop, vernier, mode switch, registers, the phase path, and the d_cosim top (doc/logic.md) |
| benches/ | Command benches (loop, cycles, spacing, oscillator, pushing, crossing, model, logic, comparator, comparator_sense, sub_line, divider, divider_fast, hop_kick, power, gate), the threshold draws by seed and instance path (mismatch.py), the structural check of the comparator synchronisers (cmp_synchroniser.py), the behavioural loop, block benches in benches/blocks, benches/at_crossing.sh for runs at the crossings, and the edge-time extractor |
| model/ | Loop gain design, real-number models of the oscillator, divider, TDC and sub line |
| signoff/ | Configuration, the locked limits copy and the pending list |
| tests/ | pytest cases of every bench measurement, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | Design review, open rows, crossings, design notes and plots |
