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
     - Built (R12). The fine DAC took its current from a vdd-independent reference, now a switched-capacitor one (R16), with its sources on a low-impedance copy of the reference voltage and a faster replica bias (doc/notes/dac_reference.md). The pushing bench (ring deck with the sub-line loads) gives 0.181, 0.094 and 0.377% of f for 1% of vdd at tt, ss and ff (signoff sim, schematic), and the row pushing is met.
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
     - Built (R12). The two-stage sub cell with a trim bank on both stage outputs gives trim_span 14.75, 13.66 and 14.99% at tt, ss and ff (signoff sim, schematic), and the row is met.
   * - R4
     - The replica is driven by the smaller sub-node swing and runs slow, so balancing the pair leaves each sub delay short by half of its excess.
     - Blocks spacing_trimmed
     - A sub cell that switches hard enough for the sub node to reach the clamped swing, with the replica kept the same instance.
     - Sub-line bench, sub delay at the balancing trim code against 3T/16 on the three bands at tt, ss and ff, held by a project row at 2 ps.
     - Built (R12). With the two-stage cell the sub delay at the balancing trim code lies within 0.374, 1.168 and 0.912 ps of 3T/16 at tt, ss and ff (signoff sim, schematic), and the row sub_delay_balanced is met.
   * - R5
     - The solver stalls with "timestep too small", and the benches answered with smaller steps. The ff loop stalled at 14.8 ns at every step.
     - Blocks lock_corners at ff
     - The cause found in the smallest deck that stalls and fixed in the circuit.
     - Oscillator and loop benches at one maximum step print stalls = 0 at every corner. The step ladder is removed.
     - The smallest stalling deck was found and two fixes were built and withdrawn (doc/notes/solver_stall_search.md). The runs that stalled in every run start at the step where they completed, and the sign-off run of commit 75bed78 had no stall in the loop and oscillator benches and four in the ff divider, divider_fast and hop_kick runs. A metastability filter in the comparator, so that its flop reads only a resolved race, took the comparator bench decks at 5 ps from 7 of 8 stalling to none and ran the ss loop at 5 ps with no stall, but the tt settle still stalled at 5 ps during power-up and the ff timing run stalled at 3 ps, and with that run at 2 ps ff phase-step agreement went from 6.99 to 34.1% (35.3% without the filter at the same step), so it was withdrawn (doc/notes/solver_stall_search.md). The step ladder stays and the stalls are listed in signoff/pending.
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
     - Every bench prints cpu_s, and the README tables them. The whole `bash .ci/run` of commit 7dc4541 took 52.5 minutes on 8 cores with nothing else running (spec 47 minutes, faults 5) and 228 CPU minutes of benches, within the 60 minutes; that of commit 46b9836 took 95.7 minutes and 470 CPU minutes on a loaded machine, so the line is met only on an idle one. The fstep bench is out of the sign-off run. The tt loop (43.6 CPU minutes) and the ff loop (43.5) set the wall time.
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
     - The crossing bench sets ss cold and ff hot itself and printed 0.749 GHz at band 0, fine 63 and 5.363 GHz at band 15, fine 0 with the divider reference. The vdd-independent reference that followed gave 2.817 and 4.109 GHz. Both rows are met with the switched-capacitor reference (R16).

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

Review of the calibrated loop
-----------------------------

The landed tree was read as a whole (every analog netlist, the withheld cells, the logic, the model and model bench, the loop, hop-kick and sub-line benches, the notes and open rows), the loop arithmetic and the band plan were worked by hand and in small Python models, and one finding (R10) was run on a copy of the tree with the model bench at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R10
     - The DAC took code[9:4] on the reference edge and the sigma-delta took code[3:0] three sd_clk edges later, so at every integer carry the DCO saw one fine LSB too many or too few for about 3.5 ns, one TDC LSB at the divider edge. This was the limit cycle behind the tt relock of 3754 ns.
     - Blocks relock, peaking
     - Band and the whole fine code cross to sd_clk as one word behind one toggle, which flips on any change of either, so the fine pins and the dither take the word on the same edge. The word's delay of three sd_clk cycles is in the loop's L(z) in model/loop_gains.py, and the unit gains were redesigned from it (KP_UNIT_Q8 37, KI_UNIT_Q12 9).
     - Logic-bench case integer_carry, which compares the DAC code and dither across integer carries. Model bench at tt, ss and ff.
     - Run (signoff sim and the sign-off run of commit 46b9836). integer_carry passes with 10 carries up and 10 down and none off; the same case on a copy with the former timing flagged 74 of 74 carries. The model bench gives relock 654, 558 and 538 ns and peaking 0.46, 0.11 and 0.66 dB at tt, ss and ff (signoff sim, model fitted to the schematic). The logic fault tests/faults/fine_pins_early.patch puts the former timing back on the fine pins and the logic bench gives 2 failures with it.
   * - R11
     - tdc_gain read the step of one main phase 18% high at tt and 8% low at ss, because the lock point's place within one LSB biased it, and the loop gains are divided by it (bandwidth 14.96 MHz at ss).
     - Blocks bandwidth
     - One-cycle retimer steps, each read as twice the moved reading less the readings before and after it, with the filter held on the moved reading and the lock point swept over two LSB.
     - Model bench row tdc_step_agreement (the logic's step against the step of the model's own TDC, at most 3%), and bandwidth at tt, ss and ff.
     - Run. 0.63, 0.46 and 2.02% at tt, ss and ff; bandwidth 10.03, 10.60 and 10.12 MHz (signoff sim, model fitted to the schematic). The circuit fault tests/faults/fine_dac_msb_half.patch, rewritten for the present DAC, stops the model bench at every corner (at tt 34 of 37 ratio changes do not lock and the pull-in fails; at ss and ff the cold start finds no lock), so bandwidth has no value there, and signoff does not count that as the fault caught (the fault stays in signoff/pending). The top source at 20, 56 and 64 of 32 fins also stopped the bench at tt, ss and ff (signoff sim on patched copies). The tenfold TDC tap load no longer moves bandwidth out of range (10.73 and 11.17 MHz at tt and ss), because the step measurement follows it.
   * - R12
     - The repairs that meet pushing and trim span were built and withheld, so the DCO moved 6.4% of f for 1% of vdd and the one-stage sub cell trimmed 2.6%. One stage near 67 degrees sits close to its 90 degree limit and moves its delay by only a fraction of any load change.
     - Blocks pushing, trim_span, sub_delay_balanced, vernier_settle
     - The vdd-independent fine DAC (its reference now switched-capacitor, R16) with scaled switches, the faster replica bias and the two-stage sub cell with its sub_band_bank are in analog/. The four sub cells and their four replicas stay one identical cell. The sub line draws 1.18 times its former current (0.37 mW more at tt).
     - Pushing, sub_line and oscillator benches at tt, ss and ff, and every other bench with the new cells.
     - Run. Pushing 0.181, 0.094 and 0.377% of f for 1% of vdd; trim_span 14.75, 13.66 and 14.99%; sub_delay_balanced 0.374, 1.168 and 0.912 ps; range 2.035 to 5.093, 1.879 to 4.591 and 2.385 to 5.933 GHz with overlap 44.4, 36.4 and 48.8% at tt, ss and ff (signoff sim, schematic). doc/notes/sub_cell_two_stage.md gives the reason for two stages. doc/withheld/ is gone.
   * - R13
     - The tt loop settled from 55.9 ps with a slow tail, because its preset was 0.3% off frequency. The two-run form aimed its phase step from an estimated flop decision time and insertion delay, which move with the DAC, so at ss and ff the transistor cycles showed no clear correction.
     - Blocks lock_typical, lock_corners, phase_step_agreement
     - At tt the preset is interpolated between two held runs of the loop deck on the whole codes either side of the target, which also give the TDC timing in place of the separate timing run, the start is aimed 40 ps from lock, and the run length comes from the behavioural loop. At ss and ff the transistor cycles place their second edge on the lock point shown by the first edge's TDC count, then move the reference exactly two TDC steps at edge 3, and the model runs the same sequence. Both use the gains of R10.
     - lock_typical at most 7 ps at tt (project row lock_typical_margin), lock_corners and phase_step_agreement at tt, ss and ff in the loop bench.
     - Run (sign-off run of commit 46b9836, schematic). At tt 2.24 ps from a 37.5 ps start in 24 cycles, and 5.1% against the model from the same start. At ss and ff lock_corners 0.678 and 0.630 ps and lock_start_error 42.9 and 41.6 ps from the settling runs, and the transistor cycles corrected the step with the right sign at both. phase_step_agreement 6.99% at ff, and 24.5% at ss, missed there and listed in signoff/pending. The tt bench took 77.6 CPU minutes against its line of 40.
   * - R14
     - The comparator sets its bit with chop low when the replica edge is early, and rtl/vernier.sv read a set bit as a late pair, so the trim loop had positive feedback. No model case could show it, because the model's comparator took the logic's sense.
     - Blocks spacing_trimmed
     - The vernier reads a set bit with chop low as an early pair, and the model comparator follows with its threshold in place. The comparator is unchanged.
     - comparator_sense bench (pair 0 with its comparator on the ring, the vernier in d_cosim tracking from trim codes 16 and 48) at tt, ss and ff, project row comparator_sense.
     - Run. Before the repair every start moved away from balance (16 to 13 and 48 to 51 at each corner); after it, 16 to 19 and 48 to 45 at each corner with no wrong move (signoff sim, schematic). The binary search from mid-scale has not run on transistors.
   * - R15
     - The sign-off run took 94.5 of its 120 minutes with fstep outside it, and the benches still to come have no room.
     - Blocks landing
     - The timing run folded into the main run, only the vectors a bench reads saved, the tt settle shortened, fstep back in the run within its line, the oscillator and hop-kick benches shortened.
     - The README's CPU table from the sign-off run, at most 50 CPU minutes for any bench at one corner and 400 for the whole run.
     - Partly built. The tt loop folds its timing run into two held runs of the loop deck and takes its length from the model. The oscillator steps one deck a corner through its 32 code sets after one power-up (40.7, 53.2 and 32.9 ns, 57 before) and hop_kick runs both hops in one deck (35.2 ns, 43.8 before), each saving only the vectors it reads, both still above their simulated-time lines (runs of each bench alone, schematic). The rest is not yet built, listed under run_budget in signoff/pending.
   * - R16
     - No binary 4-bit band bank meets both crossings with 8 codes of hysteresis at ss.
     - Blocks the crossing rows
     - A thermometer-decoded bank in a geometric series, or a DAC current set by a kit capacitor switched at the reference.
     - Crossing bench, hop_hysteresis at every corner, band_overlap.
     - Built as the switched-capacitor route (R16a). hop_hysteresis and band_overlap are met at tt, ss and ff (whole run of commit 363ef2f, schematic).
   * - R16a
     - TT cold, and FF hot with low passives, also miss 3.0 to 4.0 GHz.
     - Blocks range
     - Switched-capacitor reference across a swing replica.
     - Crossing bench, six rows.
     - Built. After uic power-up its filtered gates and a ramp-kicked tune kept it off its settled current; now diode-branch gates, a sink on hold, its own clock port and switch-held presets. Six rows met (whole run of commit 363ef2f, schematic).
   * - R16b
     - FF, 0.735 V, 125 C, passives 0.8: bands 6 and 7 overlap under 10% near 3.8 GHz.
     - Blocks band_overlap
     - Not yet chosen; a wider fine range.
     - Model bench's 125 C ff band table; no row.
     - Not met; crossings in signoff/pending.
   * - R17
     - The band-hop kick has a part from the band step measured toward the slower neighbour, a part from the fine path trailing the band, and a 4-bit glitch at ff.
     - Blocks hop_kick
     - Both neighbours' steps measured, a fine path as fast as the band switch, a thermometer bank (R16).
     - hop_kick at every corner.
     - Partly built. Both neighbours' steps are measured and each hop takes the step of the pair it crosses: 18.21, 19.65 and 16.40 ps at tt, ss and ff (hop_kick on commit 67ec540, schematic). The fine path's lag remains, listed in signoff/pending.
   * - R17a
     - Band hops under drift after calibration lose lock; the fine gain a code moves 30 to 140% over temperature.
     - Blocks hop_drift_lock
     - Fine gain measured in lock before hops.
     - Model bench drift case.
     - Not built; 12, 15, 13 losses (model, 67ec540).

Review of the second work orders
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - V1
     - Sixteen cycles after each switch both ways take 104 to 128 ns on transistors, more than one job may take.
     - Blocks the fallback bench
     - The switch to fallback inside the transistor cycles, the switch back on a short deck without the loop.
     - Fallback bench within its line.
     - Not yet built (fallback in signoff/pending).
   * - V2
     - The closed-loop benches' lines were below their own simulated time, and no work fixed the stalls.
     - Blocks the run budget
     - The stalls fixed in the comparator's flop, every bench at one step, the budget priced at 5 ps.
     - stalls = 0 at every corner, the ladder removed.
     - Not yet built (solver_stalls and run_budget in signoff/pending).
   * - V3
     - Locked rows had no work, and hop_hysteresis was parked after one attempt.
     - Blocks release
     - Both agreement rows worked at three corners, the tt run prints its phase-step comparison, hop_hysteresis measured again with the new DAC.
     - Loop and hop_kick benches at tt, ss and ff.
     - Partly met. phase_step_agreement is met at tt, ss and ff (13.15, 8.52 and 18.03%, loop bench in the two-run form, own runs of commit 326fadd, schematic). freq_step_agreement has not run since the fstep bench left the sign-off run. hop_hysteresis with the new DAC is 15.62, 8.12 and 22.50 codes at tt, ss and ff, met without a further attempt.
   * - V4
     - The spacing bench's budget and the layout fault's row did not add up.
     - Blocks the spacing bench and the layout fault
     - The spacing bench at its line of 26 CPU minutes, the layout fault caught by a short phase-path row.
     - Spacing bench and the phase-path row.
     - Partly built. The spacing bench is in the sign-off run, over its line at 23.6, 23.6 and 39.2 CPU minutes at tt, ss and ff (whole run of commit 0e57086, run_budget in signoff/pending). The layout fault is not yet built (fault_layout in signoff/pending).
   * - V5
     - Some pending keys had no work that could close them.
     - Blocks release
     - Every such key closed by its work or kept with its reason.
     - signoff/pending.
     - Open. ratio_change_drift, cosim_calibrate, solver_stalls and phase_path_skew stay in signoff/pending with their reasons.

Review of the loop at every corner
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R18
     - Eight mismatched rings with real clock converters put the eight main phases 2.17 ps sigma off T/8 with the ring alone, and 4 of 8 seeds over the 4 ps of spacing_fallback. The symmetric loads sit near 0.3 V source-gate and the tail near threshold, so one 15 mV draw moves a stage's current by tens of percent.
     - Blocks spacing_fallback
     - A ring line of 1.0 ps sigma in the spacing budget, and the stage's current and swing made less sensitive to threshold by circuit means within the symmetric-load stage. No device or cell is written as parallel copies to average the draw.
     - The spacing bench's fallback figure at tt, ss and ff over 8 seeds, and its split by source (make spacing-sources, doc/spacing_sources.md).
     - Run, not met. spacing_fallback 5.61, 4.75 and 8.13 ps at tt, ss and ff (spacing bench, sign-off run of commit 036e11e, schematic), listed in signoff/pending. With draws on one group at a time at tt the ring gave 1.85 ps sigma and the phase paths 1.60 ps sigma in fallback (doc/spacing_sources.md; 2.46 and 1.62 ps in the earlier split that also drew the fine DAC). Four ring stages with resistor degeneration of the control devices and the tail were built and run (doc/notes/ring_stage_mismatch.md, doc/open_rows.md): the ring group's fallback sigma at tt fell to 1.29 to 1.82 ps, but each stage shrank the fine span or lost the band overlap at ss, so none is in the tree.
   * - R19
     - The sub cell's first pair switches at the ring's differential crossing, while the outputs and comparator inputs come through self-biased converters, and only one half of each odd pair is compared. A ring-node offset o puts the trimmed odd phase about o/2 off and its complement about 1.5 o off.
     - Blocks spacing_trimmed
     - The sub cells and the outputs take the same edge. Comparing the other halves with trims of their own would change the specified architecture and waits for a review of its own.
     - The spacing bench prints the error of the trimmed odd phases (3, 5, 7, 9) and of their complements (11, 13, 15, 1) apart.
     - Run, not met. spacing_trimmed 13.41, 13.21 and 26.77 ps at tt, ss and ff, with the complement half at 13.41, 13.21 and 19.05 ps against 10.75, 7.08 and 26.77 ps for the trimmed half (spacing bench, sign-off run of commit 036e11e, schematic), listed in signoff/pending. The same-edge repair was built and run (doc/notes/sub_cell_input_edge.md): a sub cell with both stages AC-coupled, each biased from its own output, took the trimmed figure at tt to 9.77 ps over 8 seeds, but alone it moved the tt loop out of lock_start_error, lock_typical_margin and phase_step_agreement, so it is not in the tree.
   * - R20
     - cmp[3:0] changes at the comparators' strobe, asynchronous to ref_clk, and reached the vernier's code, result, score and first registers on one edge, so a decision near balance could load a code of 31 as 0 or 63.
     - Blocks spacing_trimmed, vernier_settle
     - Each comparator bit passes a two-flop synchroniser on ref_clk (rtl/vernier.sv), every decision reads the second flop, and the latency lies inside SETTLE and TRACK. The flow's constraint that declares cmp asynchronous comes with the flow bench.
     - tests/test_cmp_synchroniser.py synthesises the logic with Yosys and checks that each cmp bit drives exactly the data pin of one flop on ref_clk, which drives one more. The patched case tests/cases/synchroniser/score_reads_cmp0.patch and a single-flop module must fail it. The logic bench's vernier_track case checks that tracking still reaches a known balance.
     - Fixed and run. tests/test_cmp_synchroniser.py passes on the tree and rejects both cases. In the sign-off run of commit e4c8af3 the logic bench gave 0 failures in 12 cases, the model bench vernier_settle 248 ns at tt, ss and ff, and comparator_sense moved from 16 to 19 and from 48 to 45 with no wrong move at every corner. The flow constraint is not yet built.
   * - R21
     - The phase gate's pass device is gated by in_bar, which falls one inverter delay after in rises while the NAND already conducts, so an enable arriving within about 5 ps after a rising edge can give a runt.
     - Blocks fallback_glitches
     - Each odd enable retimed on the falling edge of its own phase, or the latch closed before the NAND's clock input rises, alike on all 16 paths.
     - A gate bench that steps the enable in 1 ps steps across 20 ps either side of the rising edge, both ways, at tt, ss and ff, with runts held to 0 by a project row.
     - Not yet built (fallback_glitches in signoff/pending). The gate is unchanged.
   * - R22
     - The balance sits at trim codes 28 to 32, where the binary trim steps unevenly at the carry from 31 to 32, because the wire and switch junction on each inner node are a large share of the small bits. Tracking toggles across that step.
     - Blocks spacing_trimmed
     - The upper bits as thermometer or segmented elements, each one cell on its own decoded line with one switch of its full width, or the nominal balance moved off the major carry.
     - The sub-line bench sweeps codes 24 to 40 in unit steps on the 4.0 GHz band at tt, ss and ff, and the project row trim_step_ratio holds the largest step to at most twice the mean step.
     - Fixed and run. Bits 4 and 5 are three equal segments, each one cell on its own decoded line (t4 or t5, t5, t4 and t5) with one transmission gate of its full width, and bits 0 to 3 are sized against the wire and junction of their inner nodes (analog/trim_bank.sp, doc/notes/trim_step_at_carry.md). trim_step_ratio 1.039, 1.045 and 1.059 at tt, ss and ff (sub_line bench, sign-off run of commit 036e11e and own runs before it, schematic), where the binary bank gave 2.751, 2.785 and 2.932 in the sign-off run of commit e4c8af3; 1.039 and 1.040 at ff_hot and ss_rc_low (doc/crossings.md). The rerun with doubled wires is not yet built.

Review of the third work orders
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - U1
     - A frequency-step bench and a fallback bench that each repeat the loop bench's searches and held runs would bring the whole run to about 460 CPU minutes.
     - Blocks landing
     - One cycles bench serves freq_step_agreement, fallback_lock and fallback_glitches from one preset, priced at 40 CPU minutes a corner, and the ff runs move from 2 to 3 ps through the charge tolerance before it is added.
     - The cycles bench in the sign-off run, and the README's CPU table.
     - Not yet built. The locked rows name the cycles bench, and the three rows are in signoff/pending.
   * - U2
     - phase_step_agreement at ss (24.5%) had no work, and a single step at ff puts the timing run at 2 ps, where ff gave 34.1 to 35.3%.
     - Blocks release
     - The cycles work takes phase_step_agreement too, and a single step stands only where every met row stays met.
     - The loop bench and the cycles bench at tt, ss and ff.
     - Partly met. phase_step_agreement is met at every corner (13.15, 8.52 and 18.03%, own runs of commit 326fadd), but the ff figure gave 66.1% with the codes held 11.5 ns instead of 7 (doc/notes/loop_hold_and_timing.md). The cycles bench is not yet built.
   * - U3
     - A logic-bench case cannot show the unsynchronised comparator bits, because the bench is zero-delay and two-state.
     - Blocks R20's test
     - A structural test of the synthesised logic that each cmp bit drives exactly one flop, with a netlist case that must fail it.
     - tests/test_cmp_synchroniser.py with tests/cases/synchroniser/score_reads_cmp0.patch and single_flop.sv.
     - Built and run. The test passes on the tree and rejects both cases (pytest in the whole run of commit 0e57086).
   * - U4
     - A second comparator and trim a pair would change the specified architecture without review.
     - Blocks R19's fix
     - The same-edge route of R19 is built first, and comparing the other halves waits for a review of its own.
     - The spacing bench's trimmed and complement halves.
     - Open. The halves are measured (R19). The same-edge route was built and run and is not in the tree (R19); comparing the other halves is not built.
   * - U5
     - Repeated unit cells for the trim's upper bits would average the mismatch draw that the plan forbids averaging.
     - Blocks R22's fix
     - The upper bits as thermometer or segmented elements, each one cell on its own decoded line with one switch of its full width.
     - trim_step_ratio in the sub-line bench, and the spacing bench.
     - Built and run. The segmented bank of R22 has no bit written as parallel copies on one control; trim_step_ratio is met at tt, ss and ff (own runs, R22).
