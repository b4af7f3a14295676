# Runt from the phase gate

Each phase path passes its phase through a gate (analog/phase_gate.sp) whose NAND takes the phase (in) and a held copy of the enable (held). The eight odd enables come from code drivers on the logic's gate bits, which change on ref_clk and are asynchronous to every phase. The even paths have their enable tied to the supply. The logic treats the odd gates as plain bits, so the cell itself must keep every output pulse whole for any arrival time of its enable.

## Cause

Before commit 9ecb93b the enable passed a latch of one transmission gate, open while in was low, with its nmos on in_bar and its pmos on in. The latch closes only as in rises, while the NAND already conducts. An enable edge that reaches the latch just before the rising edge is caught part way, and held then stands between the rails for the whole high phase, or goes on moving through it. The NAND gives a pulse of partial swing, or one that starts late or ends early, and the buffer passes it on as a runt.

The window is about a tenth of a picosecond wide, so the gate bench's 1 ps steps across 20 ps either side of each edge of the phase found no runt with the old cell. The bench therefore also narrows the enable time where the gate's latency changes between two steps, in three rounds of seven steps each. With the old cell, 26 of the 42 narrowed toggles gave a runt at tt, 14 of them enabling and 12 disabling. The enabling runts lay between 4.06 and 3.95 ps before the phase's rising crossing of vdd/2 and the disabling runts between 2.16 and 2.12 ps before it (measured offsets). Most peaked between 0.18 and 0.52 V, and one reached 0.70 V but stayed above vdd/2 for only 13 ps. held stood at mid-rail while in was high.

## Fix

The enable now passes a master-slave flop, and held moves only while in is low.

```
            in_late    in_late_bar
               |          |
 en ----[ master, open while in is high ]--+-- sampled --[>o]-- sampled_bar
                                           |                      |
                          keeper, on while in is low <------------+
                                                                  |
                          [ slave, open while in is low ]---------+
                                           |
                                      retimed_bar --[>o]-- held --+
                                                                  |
 in -------------------------------------------------------------[NAND]--o out
 in --[>o]-- in_bar --[>o]-- in_late --[>o]-- in_late_bar
```

The master is a transmission gate on in_late and in_late_bar, two and three inverter delays behind in, and it is open while in is high. It samples the enable on the falling edge of in, and a clocked inverter holds sampled while in is low, so a value caught part way regenerates within a few picoseconds. The slave is a transmission gate on in_bar and in itself, open while in is low. It closes as in rises, a full inverter delay before the master opens, and it leaves held at a rail for the whole high phase. The NAND, its 3-fin devices and the load on in (the 1-fin inverter, one 1-fin pmos gate and the NAND) are as before. Every new device has one fin and 0.15 fF of estimated wire on its node, and the cell grows from 8 to 22 transistors.

An enable that arrives while in is high is passed to the next cycle. One that arrives while in is low waits for the next high phase and is passed a cycle after it. The gate therefore acts one or two cycles after its enable, where the old cell acted at once or one cycle later. The mode switch sets the odd gate bits with no timing of their own (rtl/mode_switch.sv), so the added cycle of 250 ps at 4.0 GHz needs no change in rtl/.

## Figures

The gate bench (benches/gate.py, project row gate_runts) drives one phase path through 1 kohm with a sinusoid of the ring's 0.29 V swing at 4.0 GHz and its enable from a code driver. The enable steps in 1 ps across 20 ps either side of the rising and of the falling edge of the phase at the gate input, enabling at cycle k and disabling at the same edge of cycle k + 3. The bench checks that cycle k + 2 passes a full pulse and cycle k + 5 none, and counts runts on the output with benches/pulses.py. It then narrows the enable time in three rounds where the latency changes. It prints where the gate decides, as the enable's offset from the phase's crossing of vdd/2, and how far held stood from its nearest rail while in was high. All figures are from the schematic, from `signoff sim signoff/hanvern.toml gate --corner C` on commit 9ecb93b. The old cell ran on the same bench in a copy of that tree with the previous analog/phase_gate.sp, at ss and ff with the bench of commit 755dd78, which takes the same steps. A rerun at tt on commit 755dd78, whose bench reads its outcomes through one function with the same steps, gave the same figures with 119.5 CPU s.

| Figure | Old cell, tt | Old cell, ss | Old cell, ff | tt | ss | ff |
|---|---|---|---|---|---|---|
| runts | 26 | 36 | 23 | 0 | 0 | 0 |
| Runts from enabling, disabling toggles | 14, 12 | 20, 16 | 13, 10 | 0, 0 | 0, 0 | 0, 0 |
| Full pulses, all decks | 289 | 286 | 288 | 301 | 312 | 297 |
| Decision, enabling (ps from the edge) | -4.50, rising | -5.36, rising | -3.62, rising | 3.06, falling | 3.68, falling | 2.63, falling |
| Decision, disabling (ps from the edge) | -2.16, rising | -2.26, rising | -2.01, rising | 3.31, falling | 4.34, falling | 2.86, falling |
| held between the rails while in is high (% of vdd) | 50 | 50 | 50 | 2.36 | 2.29 | 2.39 |
| Gate delay, phase to output (ps) | 11.588 | 17.042 | 8.339 | 11.574 | 17.033 | 8.320 |
| Path delay, drive to output (ps) | 22.205 | 31.296 | 14.624 | 22.035 | 31.123 | 14.441 |
| Time points (171.7 ns simulated) | 173026 | 172987 | 172987 | 172988 | 172987 | 172987 |
| Bench CPU (s) | 69.8 | 72.5 | 60.0 | 104.1 | 103.5 | 106.7 |

The decision offsets are the midpoints of the last narrowed interval, about 2 fs wide, as aimed. The measured enable edges land within 0.45 ps of their aims at tt (0.72 ps with the old cell), because the probe times the code driver and the phase apart. Within that interval the latency of neighbouring steps does not always change in order, because each deck takes its own time steps, and with the new cell no step in it gave a runt. A held figure of 50% means held crossed mid-rail. The bench ran with no stall at any corner.

A copy of the bench at 3.0 GHz (period and probe times scaled by 4/3, schematic, tt, on commit 30f224d) gave no runt in 308 full pulses, decisions 3.38 and 3.64 ps after the falling edge, held within 2.27% of vdd of its rail, a gate delay of 11.851 ps and a path delay of 21.131 ps (228.93 ns simulated, 230217 time points, 125.6 CPU s).

The path mismatch bench (benches/blocks/path_mismatch.py at tt, 32 seeds of 15 mV threshold draws, schematic) gave the figures below, each cell run in its own tree. The bench draws every transistor in file order from one generator a seed, so with 14 more devices in the gate the phase buffer of each seed takes other draws, and the spacing sigma moved by 0.04 ps on that count alone. A copy of the bench that drew the 14 new devices from a generator of their own, so that every device of the old cell and of the converter and buffer kept its draw, gave the paired column.

| Figure | Old cell | New cell | New cell, paired draws |
|---|---|---|---|
| path_delay_ps | 23.150 | 22.980 | 22.980 |
| edge_skew_sigma_ps | 0.937 | 0.964 | 0.939 |
| edge_skew_worst_ps | 2.610 | 2.150 | 2.620 |
| spacing_sigma_ps | 1.325 | 1.363 | 1.328 |
| duty_pct_min, duty_pct_max | 47.78, 50.95 | 47.48, 50.68 | 47.79, 50.96 |
| CPU (s) | 277.6 | 440.3 | 447.0 |

With the same draws the skew sigma moved by 0.002 ps, and the path got 0.17 ps faster. The likely cause, not run apart, is the slave's pmos on in: while the gate is open both its terminals sit at vss and it never turns on, where the old pass pmos had its terminals at vdd and turned on in every low phase.

The block benches that hold the gate (`benches/run_block.sh benches/blocks/DECK.sp tt`, schematic, each cell in its own tree) moved as below.

| Figure | Old cell | New cell | Deck |
|---|---|---|---|
| Delay at 2.5, 4.0 and 4.8 GHz (ps) | 18.080, 19.600, 20.005 | 17.956, 19.478, 19.887 | path_range |
| Duty cycle at 2.5, 4.0 and 4.8 GHz (%) | 49.61, 49.18, 49.12 | 49.64, 49.22, 49.17 | path_range |
| Shift for 1.5 times slower input edges at 4.0 GHz (ps) | 1.214 | 1.189 | path_range |
| Delay and duty cycle at 4.0 GHz, trapezoid drive (ps, %) | 19.606, 49.12 | 19.482, 49.13 | phase_path |
| Load on inp and inn (fF) | 0.505, 0.703 | 0.505, 0.703 | phase_path |
| Settled within 1 ps after power-up (ns) | 2.52 | 2.52 | phase_path |
| Path power at 4.0 GHz (uW) | 25.64 | 27.26 | phase_path |
| Pulses, short pulses, partial pulses over 16 toggles across the cycle | 32, 0, 0 | 32, 0, 0 | path_gate |

The power bench at tt (`signoff sim signoff/hanvern.toml power --corner tt`, schematic, each cell in its own tree) gave the figures below. The three clock inverters and the master keeper switch in every cycle, closed gate or open, so fallback saves no more of the added power than before.

| Figure (mW) | Old cell | New cell |
|---|---|---|
| Phase paths and clock converters, 16 phases | 1.3119 | 1.3380 |
| Phase paths and clock converters, fallback | 1.2638 | 1.2897 |
| Total, 16 phases | 5.2083 | 5.2344 |
| Total, fallback | 5.1189 | 5.1448 |
| Bench CPU (s) | 439.7 | 497.5 |

The 16 gates add 0.026 mW, 2.0% of the branch, within its budget of 2.0 mW. Both runs simulated 11.0 ns (4073 and 4058 time points) with no stall. They ran on a machine shared with other runs, where both took more than the power bench's line of 5 CPU minutes (3.4 in the sign-off run of commit 036e11e), and the new cell took 13% more CPU than the old one.

## Not run

The gate bench runs one path at 4.0 GHz with no threshold draws, at tt, ss and ff and at the four crossings (doc/crossings.md). The 16 paths are one cell on one drive, but a draw moves the decision point of each, and the bench has not been run over mismatch. The loop, spacing and cycles benches, which hold all 16 paths, were not run with this cell. The cycles bench's fallback_glitches row counts runts on every output through the switch to fallback and back, and it stays in signoff/pending until that bench runs.
