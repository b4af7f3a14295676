Design review
=============

The plan was reviewed before design work against the requirement and the plan alone. Each finding below gives the failing case, its severity, the fix taken into the design and the test or run that covers it. The status column says whether that test or run exists and was run in this tree, or is not yet built (and listed in signoff/pending).

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - O1
     - A 0.12% fine LSB moves the divider edge 4.8 ps a reference cycle, and a rounded 6-bit code leaves a 10-cycle spread of 11 to 17 ps.
     - Blocks lock rows
     - PI output with 4 fractional bits through a first-order sigma-delta at f/4 into a dither unit of LSB weight, TDC error read as code minus 7.5.
     - Loop bench at every corner. Model sweep of the code fraction at ratios 12 and 16.
     - Loop bench run: 5.97 ps spread at tt over the last ten cycles of the full transistor settle, and 1.44 and 1.01 ps at ss and ff from the settling runs of the two-run form, whose ten transistor cycles keep every count and correct the step (own runs, schematic). Model sweep not yet built.
   * - O2
     - Fifteen steps of 5% and a 7% fine span cover 2.22 times against about 2.35 needed over ss and ff.
     - Blocks range rows
     - LSB up to 0.2% with the sigma-delta, fine span 12%, 16 bands of about 7%.
     - Oscillator bench over every band at fine 0 and 63 at tt, ss and ff.
     - Run: 2.03 to 2.74 GHz lowest, 4.85 to 6.73 GHz highest, overlap at least 33% over tt, ss and ff. Crossings not yet run.
   * - O3
     - A 1.5 times load gives about 2.5T/16, so the trim sits near its end.
     - Blocks spacing_trimmed
     - Sub and replica loads sized by simulation for 3T/16, trim of plus or minus 15%.
     - Sub-line block bench (benches/blocks/sub_line.sp) at 4.0 GHz. Spacing bench.
     - Block bench run at tt, ss and ff. The trim spans about -4% to +3% and the replica runs slow, both listed in signoff/pending. Spacing bench not yet built.
   * - O4
     - A StrongARM pair with 15 mV sigma per device leaves 3 to 7 ps of offset on every odd phase.
     - Blocks spacing_trimmed
     - Input-swap chopper, binary search in both polarities, mean code kept.
     - Comparator block bench sweeping skew in both chopper settings. Spacing bench with mismatch on the comparators alone.
     - Block bench run at tt: thresholds of -27 and +25 ps in the two chopper settings, mean about -1 ps, listed in signoff/pending. Seeds and spacing bench not yet built.
   * - O5
     - Divider and retimer clocked from ring nodes or phase buffers load phase 0 more than the others.
     - Blocks lock or spacing rows
     - Clock converters on the main outputs for divider, retimer and prescaler, identical dummy converters on every other output.
     - Oscillator and loop benches carry the full load set. Spacing bench with divider and retimer attached.
     - Oscillator and loop run. Spacing bench not yet built.
   * - L1
     - With a fixed sub load the sub to stage delay ratio moves with the band, railing the trim at ss and ff.
     - Blocks spacing_trimmed
     - A band bank on every sub and replica cell on the ring's band code, vernier_fail at either rail.
     - Oscillator and spacing benches on bands 0 and 15 at every corner. Logic-bench case with a stuck comparator.
     - Band banks built. Logic bench (model) run: the stuck-comparator case sets vernier_fail. Spacing bench not yet built.
   * - L2
     - A TDC zero at code 8 is a dead zone in which the noiseless loop drifts, 12.8 ps spread at ss.
     - Blocks lock_corners at ss
     - Error taken as code minus 7.5 in half-LSB units, so no zero level exists.
     - Loop bench at ss. Model sweep of 32 fractional offsets.
     - Loop bench run at ss: the settling run locks at 1.44 ps, and the ten transistor cycles that follow read TDC count 9 in every cycle while the error falls from 19.8 to 11.4 ps (own run, schematic). Model sweep not yet built.
   * - L3
     - Switching the sub line off moves the ring frequency by about 1%, so lock is lost on every mode change.
     - Blocks fallback_lock and relock
     - The sub line stays powered in both modes and during calibration. Fallback only closes the odd gates and stops the strobes.
     - Fallback bench at every corner. Model case of a ratio change right after vernier enable.
     - Sub line powered in the design. Benches not yet built.
   * - L4
     - Band steps and fine span do not cover the range.
     - Blocks range rows
     - As O2, within the 4-bit band bank and 6-bit DAC of the requirement.
     - Oscillator bench, lowest frequency under 2.91 GHz and highest over 4.12 GHz at every corner.
     - Run: 2.74 GHz at most and 4.85 GHz at least over tt, ss and ff.
   * - L5
     - A target half a band step from the band centre leaves 3 LSB of fine headroom, and nothing recovers the loop.
     - Blocks relock under drift
     - Band hop in lock within 8 LSB of either end, band search again on loss of lock.
     - Model case of a 3% drift over 100 us. Logic-bench case of a forced loss of lock.
     - Band hop and band search on loss of lock built in the logic. Logic bench (model) run: an 8% drift with a hop and no loss of lock, and a 5% frequency step that loses lock and relocks after a new search. The forced loss is a step, not a drift to the code limit. Model case not yet built.
   * - B1
     - Converter offset of 1.4 to 2.8 ps sigma a path fails both spacing rows.
     - Blocks spacing rows
     - Offset-cancelled, self-biased, AC-coupled converters, the gate on the CMOS side, a path budget of 0.5 ps sigma.
     - Phase-path block bench with 8 mismatch seeds. Spacing bench with mismatch on the paths alone.
     - Block bench run at tt, ss and ff with 8 seeds: 0.54 to 0.58 ps sigma against 0.5 ps, listed in signoff/pending. Spacing bench not yet built.
   * - B2
     - The fine LSB sets a wide limit cycle, and relock starts outside the TDC span.
     - Blocks lock rows and relock
     - As O1, gains designed with the one-cycle latency, retimer stepped to the nearest main phase, loss of lock blanked after a restart.
     - Loop bench. Relock sweep over 16 start phases in the model.
     - Loop bench run at tt, started 34 ps from lock. Retimer step to the nearest phase and blanking built in the logic, with relocks of 74 and 90 cycles in the logic bench (model). Relock sweep not yet built.
   * - B3
     - Comparator offset and load ratio overrun the trim in 99.5% of seed sets.
     - Blocks spacing_trimmed
     - As O3, O4 and L1.
     - Spacing bench printing every pair's code and flagging any within 2 of a rail.
     - Not yet built.
   * - B4
     - The closed-loop transistor run exceeds 30 minutes a corner.
     - Degrades the CI aim
     - A run budget of simulated time times the measured CPU rate of each deck, a whole run under 60 minutes and 500 CPU minutes on 8 cores, the two-run form where a transistor settle exceeds 30 minutes a corner, and CPU seconds printed by every bench. This budget replaces the first fix's device budget of 1,500 transistors and its 100 ns per run (P2, W1).
     - Every bench prints cpu_s. The CPU minutes of each bench and corner are tabled in the README.
     - Run. The device count is still printed by the loop bench (1,904 devices) and is no longer a limit.
   * - B5
     - The tuning range fails at ss or ff.
     - Blocks range rows
     - As O2.
     - Oscillator bench.
     - Run.

Second review of the plan
-------------------------

The cases of this review are named S1 to S5, to keep them apart from the findings on the first loop below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - A single retiming flop clocked by one of eight phases has one select whose clock lands within T/16 of the divider edge, so the stop edge jumps by a period.
     - Blocks lock rows
     - The divider output is retimed first on its own clock phase and the late selects take a second flop half a period later.
     - Retimer block bench stepping all eight selects, with the divider edge at two delays.
     - Fixed in the design. Run at tt and ss (steps of 30.5 to 31.9 ps, one fixed delay, monotonic). Not run at ff.
   * - S2
     - Codes stored cold go stale when warm, so a later ratio change starts too slow and misses the relock time.
     - Blocks relock
     - On a ratio change the target's stored codes are shifted by the drift of the active ratio.
     - Model relock case with the oscillator drifted across a band after calibration.
     - Not yet built.
   * - S3
     - The logic samples the TDC on the same reference edge that makes it change, so a hold race mixes old and new bits.
     - Blocks lock rows on silicon
     - The TDC word is captured on the falling edge of the reference and used at the next rising edge.
     - Loop bench with the logic in co-simulation. The flow constraint for this path comes with the flow bench.
     - Fixed in the logic. Flow constraint not yet built.
   * - S4
     - The comparators have no strobe aligned to the edges they compare, so a common strobe inverts or biases the decision.
     - Blocks spacing_trimmed
     - The replica output and the matched main phase pass through identical clock converters, and one edge clocks the flop that samples the other, swapped for chopping. The logic supplies only an enable.
     - Comparator block bench in both chopper settings.
     - Built. Per-polarity offset listed in signoff/pending. Spacing bench and vernier logic not yet built.
   * - S5
     - A band hop in lock switches a 7% step at once, and the fine step settles through the replica bias, kicking the phase by several spacings.
     - Blocks lock in service
     - Each band change is ramped through small capacitor steps several reference cycles apart while the loop tracks.
     - Transistor run across one step, model case across a whole hop.
     - Not yet built.

Review of the first loop
------------------------

The first transistor loop was read as a whole (netlists, benches, logic, notes and plots), with a few short runs of the block decks at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - The fine DAC's sources run near threshold from a divider of vdd, so the DCO moves 6.4% of f for 1% of vdd, and a 1 mV supply tone moves the phase by about 29 ps.
     - Blocks jitter and lock in service
     - A DAC reference that does not follow vdd, built from the kit's devices and powered from vdd.
     - Oscillator bench printing the pushing at every corner, held by a project row at 0.5.
     - A vdd-independent reference was built and run (doc/notes/dac_reference.md) but is not in the tree, because a fine-code step was still settling 1.5 ns later and the loop's code search would read a wrong gain. The pushing bench (ring deck with the sub-line loads) prints 6.40%/% at tt, and the row pushing is listed in signoff/pending.
   * - R2
     - The strobe passes three gates and the data one, so the comparator decides about 26 ps off in each chopper setting, and a search in either polarity rails.
     - Blocks spacing_trimmed
     - Equal paths for strobe and data, or a symmetric edge arbiter, with chopping left to cancel mismatch.
     - Comparator bench at tt, ss and ff in both chopper settings, held by a project row at 3 ps. Eight mismatch seeds at tt printed.
     - Built. A symmetric edge arbiter, and the comparator bench bisects the threshold in each chop state: 0 ps at tt, ss and ff and at the four crossings, 0.75 ps worst over 8 mismatch seeds at tt (signoff sim, schematic). The row comparator_threshold is met.
   * - R3
     - The trim spans -4% to +3% of the sub delay against plus or minus 15%.
     - Blocks spacing_trimmed
     - Trim capacitance and switches sized against the whole sub-node load on every band.
     - Sub-line bench sweeping the trim at tt, ss and ff on band 0, the 4.0 GHz band and band 15, held by a project row at 12%.
     - A two-stage sub cell met the row trim_span (14.56, 13.51 and 14.61%) but is withheld from the tree because the tt loop with it missed lock_typical (doc/notes/withheld_repairs.md). The one-stage cell in the tree gives 2.64, 1.85 and 2.79%, listed in signoff/pending.
   * - R4
     - The replica is driven by the smaller sub-node swing and runs slow, so balancing the pair leaves each sub delay short by half of its excess.
     - Blocks spacing_trimmed
     - A sub cell that switches hard enough for the sub node to reach the clamped swing, with the replica kept the same instance.
     - Sub-line bench, sub delay at the balancing trim code against 3T/16 on the three bands at tt, ss and ff, held by a project row at 2 ps.
     - As R3: the two-stage cell met sub_delay_balanced (0.379, 0.866 and 0.823 ps) and is withheld; with the one-stage cell no trim code balances the pair at tt and ff, listed in signoff/pending.
   * - R5
     - The solver stalls with "timestep too small", and the benches answered with smaller steps. The ff loop stalled at 14.8 ns at every step.
     - Blocks lock_corners at ff
     - The cause found in the smallest deck that stalls and fixed in the circuit.
     - Oscillator and loop benches at one maximum step print stalls = 0 at every corner. The step ladder is removed.
     - The smallest stalling deck was found and two fixes were built and withdrawn (doc/notes/solver_stall_search.md). The runs that stalled in every run start at the step where they completed, and the sign-off run of commit 75bed78 had no stall in the loop and oscillator benches and four in the ff divider, divider_fast and hop_kick runs. At 4 and 5 ps the tt loop deck still stalls once the comparators strobe, and not with their sa_flops taken out, which is the lead for the fix. The step ladder stays and the stalls are listed in signoff/pending.
   * - R6
     - The loop has no frequency acquisition, so 0.7% of preset error at ss saturates the TDC and the loop never locks.
     - Blocks lock_corners at ss
     - Band search and fine gain by divider counts in the logic before the phase loop closes, and band search again on loss of lock.
     - Model case pulling in from a 1% frequency error. Loop bench at ss locked from the bench's preset.
     - Band search, fine gain and pull-in through loss of lock are built in the logic. The model bench moves the DCO 1% fast in lock, and the loop loses lock and regains it through band search in about 68 us at tt, ss and ff (model bench, real-number model fitted to the schematic). The transistor benches still run the logic in its preset mode.
   * - R7
     - CI took 82 of its 120 minutes with two benches.
     - Blocks landing
     - CPU seconds printed by every bench, the two-run form at ss and ff, the doubled-wire rerun as a make target.
     - The whole CI run under 60 minutes on 8 cores, with a table of each bench's CPU at each corner in the README.
     - Every bench prints cpu_s, and the README tables them. The whole `bash .ci/run` of commit 75bed78 took 94.5 minutes on 8 cores (spec 88 minutes, faults 5) and 438 CPU minutes of benches, not met for the 60 minutes; the fstep bench was taken out of the sign-off run for it. The tt loop (83.5 CPU minutes) and the ff loop (82.8) set the wall time.
   * - R8
     - The block-bench helper failed clean runs whose measures start with error.
     - Wrong verdicts on block benches
     - Only ngspice's own error lines fail a run, after the measure lines are set aside.
     - tests/test_run_block.py: a deck with a measure named error_delay must pass, a deck with an invalid vector expression must fail.
     - Run, both cases pass.
   * - R9
     - At the crossings the DCO leaves its range by a factor of two or more: about 0.65 GHz at ss cold, 5.39 to 10.9 GHz at ff hot.
     - Blocks range rows at the crossings
     - As R1, a reference that holds the range at every corner and crossing.
     - A short bench running the DCO at ss cold and ff hot, held by project rows (at least 4.0 GHz at ss cold, at most 3.0 GHz at ff hot).
     - The crossing bench sets ss cold and ff hot itself and prints 0.749 GHz at band 0, fine 63 and 5.363 GHz at band 15, fine 0 with the divider reference in the tree (signoff sim, schematic). Both rows are listed in signoff/pending. The built vdd-independent reference gave 2.807 and 4.118 GHz; its current rises with temperature, so the band range must widen.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - P1
     - Ten saturated transistor cycles still show the right count and a correction of the right sign, so the two-run form can pass out of lock.
     - Blocks lock_corners
     - The transistor cycles start from the settling run's final codes and integrator after the band and bias nodes have settled, and the bench fails on any saturated TDC code.
     - Loop bench at ss and ff, two-run form.
     - Built in the loop bench at ss and ff (doc/notes/loop_settled_preset.md, doc/notes/loop_preset_anchor.md). With the preset read from the loop deck's own frequency the settling runs lock (1.44 ps at ss, 1.01 ps at ff) and the ten transistor cycles keep every divider count and TDC code in range and correct the step, so lock_corners and lock_start_error are met (own runs, schematic). phase_step_agreement is 137.9% at ss and 88.2% at ff, listed in signoff/pending with its attempts in doc/open_rows.md.
   * - P2
     - The first run budget summed to 378 CPU minutes before faults, and did not follow the measured deck speeds.
     - Blocks landing
     - The budget is simulated time times the measured rate, with block rows and faults included.
     - CPU seconds printed by every bench, tabled in the README.
     - Run. The budget is in the plan, and the device budget key is gone from signoff/pending.
   * - P3
     - A tripled wire load on one net moves a 115 fF sub node by about 0.1 ps and cannot be caught.
     - Leaves the layout fault untestable
     - The layout fault is an unmatched route of stated length and capacitance on one phase path, beyond the trim.
     - Spacing bench and the layout fault entry.
     - Not yet built (spacing bench pending).
   * - P4
     - A band hop switches a 7% step at once and the fine step settles through the replica bias, a kick of about 14 ps at tt and 20 ps at ss.
     - Blocks lock in service
     - The kick is measured on transistors at every corner and held at 10 ps, the model's fine path is fitted to that run, and the hop thresholds keep at least 8 codes of hysteresis.
     - Hop-kick bench on transistors at every corner, logic bench case of a band hop in lock.
     - Built. The hop_kick bench hops the transistor DCO up and down at the band holding 4.0 GHz: 53.3, 56.3 and 21.3 ps and a hysteresis of 16.0, -3.6 and 25.1 lsb at tt, ss and ff (sign-off run, schematic). Both rows are listed in signoff/pending, and the causes are in doc/notes/hop_kick.md.
   * - P5
     - A replica sized to match the sub delay would no longer be the same cell.
     - Breaks the replica
     - The replica stays an instance of the sub cell on the same codes, and what remains of R4 is a line of the spacing budget.
     - Sub-line bench as R4.
     - The replica stays an instance of the sub cell on the same codes. Sub-line bench as R4.

Review of the work orders
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - W1
     - The device budget of 1,500 stood in the pending list with no requirement behind it.
     - Blocks release
     - The run budget of P2 replaces it, recorded under B4.
     - B4 above.
     - Done. The key is gone from signoff/pending.
   * - W2
     - The divider read its ratio bits over the last 10 input cycles and held its output high in restart, before the ratio-change logic was built on it.
     - Blocks relock
     - The divider mended first, with a block bench that writes the ratio at several points of the output cycle and restarts it.
     - Divider block bench at tt, ss and ff.
     - Done. The divider bench writes the ratio early, midway and just before an output edge for every change among 12 to 16 and restarts three times, and divider_fast runs at the top oscillator frequency: 0 errors at tt, ss and ff (signoff sim, schematic).
   * - W3
     - A block that dies at a crossing would end as a note.
     - Blocks release
     - A crossing failure is mended and kept as a project row, or listed with its figure, and every later change reruns the crossings of what it touches.
     - Crossing runs of each changed block's shortest bench, recorded in doc/.
     - Run: benches/at_crossing.sh runs a command bench at a crossing, and doc/crossings.md records the results. Comparator, divider and divider_fast work at all four crossings. The sub line and the model bench stop at ss_cold and ff_hot, where the DCO leaves its range, and the model's bandwidth is 13.14 MHz at ff_rc_high (schematic). Loop, hop_kick, oscillator and pushing not run there, listed in signoff/pending.
   * - W4
     - New measurements would be trusted untested.
     - Wrong figures
     - Each measurement gets pytest cases with a known answer, unequal values in both orders where a worst is picked, and a garbled input that must fail.
     - tests/ (pytest, run in CI).
     - Built for every measurement added here: pytest cases with a known answer, both orders where a worst is picked, and a garbled input that must fail (tests/).
   * - W5
     - The work orders allowed 75 minutes where R7 asks for 60.
     - Blocks R7
     - Every order aims under 60 minutes; if the full tt settle alone keeps the run above, R7 stands as unmet with the measured time.
     - As R7.
     - As R7.
