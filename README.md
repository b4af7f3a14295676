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

The figures below come from one whole `bash .ci/run` on a clean clone of commit 7dc4541 (the sign-off run); the later commits change documents only. Every bench that this commit left as it was gave the same figures as the sign-off run of commit 46b9836 before it. The fstep bench is out of the sign-off run for the run budget (signoff/outside.toml), and its figures come from the sign-off run of commit 6279665, before the cells and logic of this tree. Transistor figures are schematic (ngspice with 0.15 fF of estimated wire load on every net); nothing is drawn on this kit. The model rows come from the SystemVerilog real-number models with the real logic, fitted at each corner to short transistor runs of the same bench.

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
| freq_step_agreement (%) | at most 20 | no value, the TDC saturated in the third cycle | 21.5 | no value, the TDC saturated in the fifth cycle | fstep, sign-off run of commit 6279665 |
| relock (ns) | at most 1000 | 654 | 558 | 538 | model |
| relock_stretch (ns, stretch) | at most 500 | 654 | 558 | 538 | model |
| vernier_settle (ns) | at most 500 | 248 | 248 | 248 | model |
| bandwidth (MHz) | 7 to 13 | 10.03 | 10.60 | 10.12 | model |
| peaking (dB) | at most 2 | 0.46 | 0.11 | 0.66 | model |
| tdc_step_agreement (%) | at most 3 | 0.63 | 0.46 | 2.02 | model |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknown | 0, 11, 0 | | | logic (no corner) |
| pushing (% of f for 1% of vdd) | at most 0.5 | 0.181 | 0.094 | 0.377 | pushing |
| crossing_ss_cold_high, crossing_ff_hot_low (GHz) | at least 4.0, at most 3.0 | 2.817, 4.109 | | | crossing (sets SS at -40 C and FF at 125 C, 0.665 V) |
| comparator_threshold (ps) | at most 3 | 0.000 | 0.000 | 0.000 | comparator |
| comparator_sense (starts not moving toward balance) | at most 0 | 0 | 0 | 0 | comparator_sense |
| trim_span (%) | at least 12 | 14.75 | 13.66 | 14.99 | sub_line |
| sub_delay_balanced (ps) | at most 2 | 0.374 | 1.168 | 0.912 | sub_line |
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

The power bench holds every analog block at tt with the codes that give 4.0 GHz (band 3 from the oscillator bench, fine 43 from the loop preset), the reference at 250 MHz, the comparators strobing and all 16 phase paths into their samplers. Each supply branch of the core is fed through its own 0 V source, and the power is averaged over one reference cycle with 16 phases and then over one reference cycle after the odd gates are closed and the strobes stopped. The figures below are schematic and come from the sign-off run (11.0 ns simulated, 3734 time points, no stall, 4.4 CPU minutes against the run budget's line of 3). The line was priced at about 5 ns, which cannot hold the two whole reference cycles and the power-up. The samplers are fed from the bench supply and are not counted.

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

CPU minutes of each bench at each corner in the sign-off run, on 8 cores with nothing else running, including the reruns of stalled transients (three, in the ff loop, divider and divider_fast runs), with the simulated time of the benches that print it. A bench takes more CPU when the machine is full (the sign-off run of commit 46b9836 took 470 CPU minutes for much the same work).

| Bench | tt | ss | ff | Simulated ns (tt, ss, ff) |
|---|---|---|---|---|
| loop | 43.6 | 25.3 | 43.5 | 131.6, 97.5, 97.4 |
| oscillator | 11.3 | 9.4 | 12.9 | 40.7, 53.2, 32.9 |
| hop_kick | 8.2 | 7.5 | 12.4 | 35.2 each |
| divider | 4.5 | 4.5 | 6.8 | |
| divider_fast | 1.8 | 2.3 | 2.7 | |
| power | 4.4 | | | 11.0 |
| model | 3.4 | 3.2 | 3.6 | |
| comparator_sense | 2.2 | 2.1 | 2.7 | |
| sub_line | 2.0 | 2.1 | 2.4 | |
| comparator | 1.2 | 0.1 | 0.1 | |
| pushing | 0.5 | 0.5 | 0.4 | |
| crossing | 0.3 | | | |
| logic | 0.2 | | | |

The sign-off run took 52.5 minutes of wall clock (spec 47 minutes, faults 5, the rest building and the pytest cases) and 228 CPU minutes of benches, within the plan's 60 (finding R7) and the 120 that CI allows. The tt and ff loops set the wall time, and they are over their lines of 40 and 28 CPU minutes, as are the oscillator at tt and ff, hop_kick at tt and ff, the divider benches together (6.3, 6.8 and 9.5 against 6) and the power bench (finding R15, run_budget in signoff/pending). The oscillator now steps one deck a corner through all 32 code sets after a single power-up, changing either the band or the fine code at each window, and hop_kick runs both hops in one deck after one power-up; both save only the vectors they read and are still above their simulated-time lines of about 25 ns and a few ns a hop. Saving only the vectors read does not shorten a run: 4 ns of the tt loop deck took 68.1 CPU seconds with every vector kept and 68.7 with the two that the bench reads, and wrote the same data (two runs side by side on a copy of the sign-off run's deck). The oscillator's windows settle for 0.3 to 1.1 ns after each step, longest at ss, so the ss table holds the most simulated time. The fstep bench took 71.3, 40.8 and 104.0 CPU minutes at tt, ss and ff in the sign-off run of commit 6279665, against its line of 28, so it is out of the sign-off run until it fits.

The sign-off run ended in SIGNOFF OPEN (spec 25 of 40 items passed, faults 1 of 3), and every item that failed is on signoff/pending.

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

The fstep bench, which is out of the sign-off run for the run budget, runs one corner at a time from signoff/outside.toml, which includes the sign-off configuration:

    signoff sim signoff/outside.toml fstep --corner ss

## Layout of the tree

| Folder | Contents |
|---|---|
| analog/ | One subcircuit a file. Leaves are listed in signoff/hanvern.toml; dco, sub_line, sub_cell, phase_path, tdc, bb_comparator, divider, clocking and core are higher levels included by the benches |
| rtl/ | Synthesisable logic: sequencer, band search, lock detection, band hop, vernier, mode switch, registers, the phase path, and the d_cosim top (doc/logic.md) |
| benches/ | Command benches (loop, fstep (in signoff/outside.toml, out of the sign-off run), oscillator, pushing, crossing, model, logic, comparator, comparator_sense, sub_line, divider, divider_fast, hop_kick, power), the behavioural loop, block benches in benches/blocks, benches/at_crossing.sh for runs at the crossings, and the edge-time extractor |
| model/ | Loop gain design, real-number models of the oscillator, divider, TDC and sub line |
| signoff/ | Configuration, the locked limits copy and the pending list |
| tests/ | pytest cases of every bench measurement, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | Design review, open rows, crossings, design notes and plots |
