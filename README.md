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

All figures come from the last full `signoff run signoff/hanvern.toml` on a clean clone of these circuits and benches. Every one is schematic (transistors in ngspice with 0.15 fF of estimated wire load on every net), and each names its bench and corner below. None comes from the real-number models, which so far serve only the logic bench, and nothing is drawn on this kit. The loop bench finds its own band and fine code by short transistor runs, sets its gains from the measured oscillator gain and TDC LSB, and starts at least 30 ps from lock.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 2.083 | 2.026 | 2.737 | oscillator |
| range_high (GHz) | at least 4.0 | 5.183 | 4.846 | 6.730 | oscillator |
| band_overlap (%) | at least 10 | 40.5 | 33.2 | 45.9 | oscillator |
| lock_typical, lock_corners (ps) | at most 10 | 6.04 | 252.8, not locked | no value, solver stall | loop |
| lock_start_error (ps) | at least 30 | 34.1 | 577.3 | no value, solver stall | loop |

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Highest band holding 4.0 GHz | 3 | 3 | 8 | oscillator |
| Fine LSB there (MHz, % of 4 GHz) | 7.64, 0.191 | 6.08, 0.152 | 8.17, 0.204 | oscillator |
| Fine span there (%) | 12.9 | 10.5 | 14.0 | oscillator |
| Preset band and fine code of the loop | 3, 32.625 | 2, 23.125 | not reached | loop |
| TDC LSB (ps) | 6.32 | 8.25 | not reached | loop |
| Loop gains KP_Q8, KI_Q12 | 32, 10 | 65, 21 | not reached | loop |
| Lock time (ns after the first reference edge) | 48 | none | none | loop |
| Transistors in the loop deck | 1,904 | 1,904 | 1,904 | loop |
| CPU of the loop bench (min) | 81.0 (3 solver stalls rerun) | 42.7 | stalled at 14.8 ns after 51 min of wall clock | loop |
| CPU of the oscillator bench (min) | 34.0 | 14.6 | 35.5 | oscillator |

The logic bench (Verilator around the real-number models, at no corner) ran its 10 cases with no failure, and the Icarus reset test found no unknown output after reset (`signoff sim signoff/hanvern.toml logic --corner tt` on this tree, 0.4 CPU minutes of simulation and 0.6 of build). doc/logic.md describes the logic, its register map and the cases.

![Lock transient](doc/lock_transient.png)

The plot shows the retimed divider edge against the buffered reference at the TDC inputs, one point a reference cycle, from the loop bench at tt. doc/tuning_curve.png shows the oscillator bench's band table at tt.

The loop at ss does not lock because the preset leaves the oscillator about 0.7% fast and the saturated TDC cannot pull that in within 100 ns, and the ff run stalls in ngspice (doc/notes/loop_pull_in.md and doc/notes/bench_power_up.md).

The rows that are not met, and every part of the specification not built yet, are listed in signoff/pending with their reasons.

## Setting up and running

The project needs the tools of the machine image it was built on: ngspice 45 with OSDI and the ASAP7 models under $PDK_ROOT, Verilator, Icarus Verilog, Yosys with read_slang, Python 3, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list. Python packages are pinned in requirements.txt and installed into a virtual environment under build/.

The main job, the closed transistor loop at the typical corner, which also writes doc/lock_transient.png:

    make lock

The tests, as CI runs them: build the logic from source, run the pytest cases, then `signoff run` on the configuration, and print the pending list:

    make check

`bash .ci/run` installs the system packages that these need and then runs `make check`.

## Layout of the tree

| Folder | Contents |
|---|---|
| analog/ | One subcircuit a file. Leaves are listed in signoff/hanvern.toml; dco, sub_line, sub_cell, phase_path, tdc, bb_comparator, divider, clocking and core are higher levels included by the benches |
| rtl/ | Synthesisable logic: sequencer, band search, lock detection, band hop, vernier, mode switch, registers, the phase path, and the d_cosim top (doc/logic.md) |
| benches/ | Command benches (loop, oscillator), the behavioural loop, block benches in benches/blocks, and the edge-time extractor |
| model/ | Loop gain design, real-number models of the oscillator, divider, TDC and sub line |
| signoff/ | Configuration, the locked limits copy and the pending list |
| tests/ | pytest cases of the edge-time extractor and the logic bench's log reader, with their inputs in tests/cases |
| doc/ | Design review, design notes and plots |
