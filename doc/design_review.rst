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
     - Loop bench run: 6.0 ps spread at tt. Not locked at ss, no value at ff (listed). Model sweep not yet built.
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
     - Loop bench run at ss: not locked, the preset leaves the TDC saturated (listed). Model sweep not yet built.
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
