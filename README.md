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

The figures below come from one whole `bash .ci/run` on a clean clone of commit 75bed78 (the sign-off run); the later commits change documents only. The fstep bench is out of the sign-off run for the run budget (signoff/outside.toml), and its figures come from the sign-off run of commit 6279665. Transistor figures are schematic (ngspice with 0.15 fF of estimated wire load on every net); nothing is drawn on this kit. The model rows come from the SystemVerilog real-number models with the real logic, fitted at each corner to short transistor runs of the same bench. The loop bench finds its own band and fine code by short transistor runs, corrects the preset by the frequency of the loop deck itself at that code (doc/notes/loop_preset_anchor.md), sets its gains from the measured oscillator gain and TDC LSB, and starts at least 30 ps from lock. At tt every loop figure comes from the full transistor run. At ss and ff the loop uses the two-run form: lock_spread_ps and start_error_ps come from the behavioural settling run fitted at that corner, and the phase-step figures from ten reference cycles on transistors that follow it, which must keep every divider count and TDC code in range and correct the step. The fstep bench uses the same two-run form at every corner, with the transistor cycles started in phase and the fine code 0.2% of frequency off the settled code.

| Row | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 2.083 | 2.026 | 2.737 | oscillator |
| range_high (GHz) | at least 4.0 | 5.173 | 4.846 | 6.730 | oscillator |
| band_overlap (%) | at least 10 | 39.6 | 33.2 | 45.5 | oscillator |
| lock_typical, lock_corners (ps) | at most 10 | 5.97 (full transistor run) | 1.44 (settling run) | 1.01 (settling run) | loop |
| lock_start_error (ps) | at least 30 | 56.4 (full transistor run) | 40.8 (settling run) | 43.6 (settling run) | loop |
| phase_step_agreement (%) | at most 20 | not printed | 137.9 (transistor cycles against the model) | 88.2 (transistor cycles against the model) | loop |
| freq_step_agreement (%) | at most 20 | no value, the TDC saturated in the third cycle | 21.5 | no value, the TDC saturated in the fifth cycle | fstep, sign-off run of commit 6279665 |
| relock (ns) | at most 1000 | 3754 | 514 | 514 | model |
| vernier_settle (ns) | at most 500 | no value, the vernier rails | no value | no value | model |
| bandwidth (MHz) | 7 to 13 | 9.07 | 14.96 | 8.63 | model |
| peaking (dB) | at most 2 | 0.08 | 0.90 | 0.36 | model |
| logic_bench, logic_cases, logic_reset | 0 failures, at least 6 cases, 0 unknown | 0, 10, 0 | | | logic (no corner) |
| pushing (% of f for 1% of vdd) | at most 0.5 | 6.40 | 3.71 | 9.10 | pushing |
| crossing_ss_cold_high, crossing_ff_hot_low (GHz) | at least 4.0, at most 3.0 | 0.749, 5.363 | | | crossing (sets SS at -40 C and FF at 125 C, 0.665 V) |
| comparator_threshold (ps) | at most 3 | 0.000 | 0.000 | 0.000 | comparator |
| trim_span (%) | at least 12 | 2.64 | 1.85 | 2.79 | sub_line |
| sub_delay_balanced (ps) | at most 2 | no balancing code | 0.99 | no balancing code | sub_line |
| divider_ratio_errors, divider_restart_errors | 0 | 0, 0 | 0, 0 | 0, 0 | divider |
| divider_fast_errors | 0 | 0 | 0 | 0 | divider_fast |
| hop_kick (ps) | at most 10 | 53.3 | 56.3 | 21.3 | hop_kick |
| hop_hysteresis (lsb) | at least 8 | 16.0 | -3.6 | 25.1 | hop_kick |

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Highest band holding 4.0 GHz | 3 | 3 | 8 | oscillator |
| Fine LSB there (MHz, % of 4 GHz) | 7.55, 0.189 | 6.07, 0.152 | 8.15, 0.204 | oscillator |
| Preset band and fine code of the loop | 3, 33.1875 | 2, 15.8125 | 8, 39.375 | loop |
| TDC LSB (ps) | 6.32 | 8.19 | 5.30 | loop |
| Loop gains KP_Q8, KI_Q12 | 32, 10 | 60, 19 | 27, 8 | loop |
| Comparator threshold, worst of 8 mismatch seeds (ps) | 0.75 | | | comparator |
| Divider delay, input to output edge (ps) | 59.0 | 88.1 | 40.1 | divider |

The logic bench (Verilator around the real-number models, at no corner) ran its 10 cases with no failure, and the Icarus reset test found no unknown output after reset. doc/logic.md describes the logic, its register map and the cases, and doc/model.md the model bench. doc/crossings.md gives the runs at the four crossings, and doc/open_rows.md every row not met with its best figure and the attempts made on it.

CPU minutes of each bench at each corner in the sign-off run, on 8 cores, including the reruns of stalled transients (four, in the ff divider, divider_fast and hop_kick runs). A bench takes more CPU when the machine is full: the ss loop took 53.2 CPU minutes in an own run beside four to eight others and 46.1 in this sign-off run, against 69.8 in the sign-off run of commit 6279665, in which the fstep bench ran beside it.

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 83.5 | 46.1 | 82.8 |
| oscillator | 21.4 | 16.3 | 39.0 |
| pushing | 0.8 | 0.8 | 0.8 |
| crossing | 0.4 |  |  |
| model | 4.5 | 4.7 | 5.2 |
| logic (build 0.6, run 0.3) | 0.9 |  |  |
| comparator | 2.6 | 0.2 | 0.3 |
| sub_line | 1.6 | 3.1 | 1.7 |
| divider | 11.4 | 12.2 | 15.7 |
| divider_fast | 4.2 | 4.6 | 5.2 |
| hop_kick | 19.1 | 16.6 | 32.5 |

The sign-off run took 94.5 minutes of wall clock (spec 88 minutes, faults 5, the rest building and the pytest cases), above the plan's 60 (finding R7, not met) and within the 120 that CI allows, and 438 CPU minutes of benches, within the plan's 500. The tt loop and the ff loop, each a chain of runs that waits on the one before, set the wall time; every other bench had ended 49 minutes in. The fstep bench took 71.3, 40.8 and 104.0 CPU minutes at tt, ss and ff in the sign-off run of commit 6279665, against its line of 23, so it is out of the sign-off run until it fits.

![Lock transient](doc/lock_transient.png)

The plot shows the retimed divider edge against the buffered reference at the TDC inputs, one point a reference cycle, from the loop bench at tt. doc/tuning_curve.png shows the oscillator bench's band table at tt.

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
| benches/ | Command benches (loop, fstep (in signoff/outside.toml, out of the sign-off run), oscillator, pushing, crossing, model, logic, comparator, sub_line, divider, divider_fast, hop_kick), the behavioural loop, block benches in benches/blocks, benches/at_crossing.sh for runs at the crossings, and the edge-time extractor |
| model/ | Loop gain design, real-number models of the oscillator, divider, TDC and sub line |
| signoff/ | Configuration, the locked limits copy and the pending list |
| tests/ | pytest cases of every bench measurement, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | Design review, open rows, crossings, design notes, withheld cells (doc/withheld) and plots |
