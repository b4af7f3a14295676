# Price of the cycles bench

The cycles bench was priced at its simulated time times the rate of the loop deck in the sign-off run of commit 036e11e, about 20, 16 and 18 CPU seconds a nanosecond at tt, ss and ff. It now simulates 146 ns a corner:

| Run | Deck | Simulated ns |
|---|---|---|
| fine codes 32 and 48 on the corner's start band after the bias has settled | clocking | 14.5 |
| held timing run on the preset codes with the loop not acting | loop | 20.5 |
| transistor cycles: 11.5 ns hold, 3 cycles into lock, 8 after the step, 12 in fallback | loop | 104.0 |
| switch back to sixteen phases, beside the transistor cycles | clocking | 7.0 |

The band table of four bands (10.5 ns) is gone: the loop and cycles benches start on the band that the table chose at each corner (3, 1 and 5 at tt, ss and ff) and move a band only when the fine code lacks headroom, which gives the same runs as before on those bands. The switch back runs as a second ngspice run beside the transistor cycles, so its 7 ns come off the bench's wall time and not off its CPU. At the rates of the sign-off run of commit 036e11e that is about 49, 39 and 44 CPU minutes, still over the line of 40 at tt and ff and over the 45 that any job may take at tt.

## In the whole run of commit 7683227

The whole `bash .ci/run` of commit 7683227 on a clean clone (8 cores, nothing else running) ran on a machine about 2.3 times slower than that of the sign-off run of commit 036e11e: the model bench took 460, 409 and 451 CPU seconds at tt, ss and ff against 180, 156 and 192, and the comparator bench 134.5 against 60 at tt. The gate bench took 99 to 107 CPU seconds alone and 103 to 120 seconds with eight copies side by side on this machine, so the cores do not slow each other much; the machine itself is slower.

| Corner | CPU seconds | Simulated ns | Time points | CPU seconds a nanosecond |
|---|---|---|---|---|
| tt | 6758.4 | 146.0 | 52408 | 46.3 |
| ss | 5277.9 | 146.0 | 45855 | 36.1 |
| ff | time-out after 115 minutes of wall clock in the transistor cycles | | | |

signoff starts the runs in the order of the [[spec]] rows that need them, and the locked limits file comes first, so the oscillator, spacing and model benches take the first eight cores and the loop and cycles benches follow. In that run the tt and ss cycles benches started about 20 minutes in and the ff bench 65 minutes in, when the ss spacing bench ended. At the rates of the sign-off run of commit 036e11e the ff bench would start about 26 minutes in, when the ss loop bench ends, and end about 70 minutes in, which sets the wall time of the spec stage at that rate; on a machine 1.5 times slower it comes near CI's 120 minutes with the faults stage.

## Runs of earlier commits

The first runs of the bench (own runs of commit 4c0b35d, `signoff sim signoff/hanvern.toml cycles`, schematic) shared the machine with three other workers. The ss run finished in 5030 CPU seconds, 32 CPU seconds a nanosecond, and met all three rows. The tt run reached the bench's time-out of 100 minutes in its transistor cycles, and the ff run reached it 32 ns into them at 3 ps. The ff runs of the loop deck now start at 2 ps.

The bench cannot be made shorter by trimming its cycles, since the step needs 8 and the fallback spread 12 after the switch. The timing run holds the loop deck on nearly the codes of the cycles for 20.5 ns, and the cycles deck holds them again for 11.5 ns before its reference starts, so reading the tap times and the held frequency inside the cycles deck would save most of the timing run; the gains and the preset are compiled into the logic before the cycles deck runs and depend on that timing, so that needs the preset or the gains set at run time. It has not been built.

## The switch to fallback as a second run (tried, not kept)

On a machine where the whole run fits its CPU, the ff cycles bench sets the wall time: it starts only when the first long bench ends and then runs 146 ns at 2 ps in one chain. Commit 7e2d03f split the transistor cycles into two runs of the loop deck side by side from the same preset and logic: the frequency step alone (the hold, three cycles into lock and eight after the step, 55.5 ns), and the switch to fallback half a period before edge 3 of a reference at the target period, with 12 cycles after it (71.5 ns). That takes about 40 ns off the bench's wall time and adds about 23.5 ns of CPU for the repeated hold and lock entry.

The whole run of commit 335e29c (which also carries the model's held code, doc/notes/loop_model_held_code.md; `bash .ci/run` on a clean clone, with one own run of the ff cycles bench beside it) gave at ss:

- fallback_lock 12.638 ps against at most 10, where the single run had given 0.196 ps. Started from the preset, the ss loop was not in lock: the held oscillator ran about 0.05% fast, the stop edge moved 2.2 ps earlier every reference cycle, and the TDC read 8 until edge 6, so the loop corrected only slowly and the 10 cycles of the spread held a ramp from 36.1 to 27.9 ps. In the single run the switch comes after the frequency step, whose shorter reference period holds the stop edge at a steady 11 to 12 ps, and the spread is taken there.
- freq_step_agreement 19.11% on the same transistor cycles as the single run (identical stop edges to the last digit for the first 11 cycles). The figure moved from 16.6% because the TDC sampling offset, and with it the origin of the transistor errors, is taken as a mean over the cycles of the run, 11 here against 23.
- 6450 CPU seconds against 5278, 22% more, and 99 minutes of wall clock against 88 on a machine loaded with 12 runs on 8 cores.

The split broke a met row and was reverted (commit 247759d). A switch to fallback from a loop that has acquired lock needs more cycles after the preset than the 3 of the split, so it saves little against the single run.
