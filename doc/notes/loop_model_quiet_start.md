# Model of the transistor cycles started before its dither ran

phase_step_agreement at ss went from 0.886% to 26.26%, and freq_step_agreement at ss from 11.74% to 40.52%, when the retiming phase gate moved the ss preset from fine code 19.0 to 18.9375 (whole run of commit c7cbd38, loop and cycles benches, schematic). In both benches the model's second cycle lay about 4 ps further from lock than the transistors' second cycle, and the model carried that offset through the step.

## Cause

The behavioural run that the transistor cycles are compared with started its reference at the first stop edge after release, about 1 ns after the logic left reset. The sigma-delta of the logic leaves reset some 3 ns after release, so in the model's first reference cycle the oscillator ran on the whole code alone for most of the cycle. On transistors the reset is released early and the sigma-delta dithers through the whole hold, so the transistor cycles start with the dither running. With a preset of 18.9375 the whole code is 18, nearly one LSB (6.78 MHz at ss) below the dithered code, and one reference cycle at that code moves the stop edge about 6 ps later. In the model's first cycle its stop edge moved 4.07 ps later against the reference, where the held transistor oscillator moved its stop edge 1.45 ps earlier a cycle. A preset on a whole code, such as 19.0 before, has no dither to miss, which is why the earlier runs showed no offset. The tt full settle compares its model through model_from, which already waits 5 ns (MODEL_QUIET) before the reference starts, so only the two-run form of the loop bench and the cycles bench carried the fault.

## Fix

behavioural_from takes a quiet time, and the model of the transistor cycles (loop.cycles) starts its reference at the first stop edge MODEL_QUIET after release, with the same aim as before. The behavioural settling run keeps its start, so lock_spread_ps and start_error_ps at ss and ff do not move. The short run that finds the stop phase now holds its own reference back until two reference periods after the quiet time (commit f746040), so the loop cannot act on the stop edge it reads at any quiet time; on the model and settling decks of the loop and cycles benches of the run of commit 7683227 it read the same stop edges and the same 2.2 ps lag as the former short run (model runs alone), so that run's figures stand for it. tests/test_loop_settle.py has a known-answer case for each quiet time and a case with no stop edge that must fail.

## Result

The model runs were repeated on the transistor cycles of the whole run of commit c7cbd38 at ss, whose transistor decks the fix does not touch (model runs alone, the same logic library and deck parameters):

| Row at ss | Before | With the fix |
|---|---|---|
| phase_step_agreement | 26.26% | 13.98% |
| freq_step_agreement | 40.52% | 27.85% |

The whole run of commit 7683227 (`bash .ci/run` on a clean clone, schematic), whose loop and cycles benches carry the fix, gave the same transistor cycles at ss and 13.95% and 27.85%, so phase_step_agreement is met at ss. At ff it gave 43.75% for phase_step_agreement: the transistors corrected the step sooner than the model (doc/open_rows.md, attempt 9).

For the frequency step the model now starts within 0.4 ps of the transistors (0.78 against 1.21 ps at edge 1), but from edge 3 it rises 2.8 ps a reference cycle to 15.9 ps where the transistors rise 1.8 ps a cycle to 11.1 ps and level off there. The codes are held until edge 8 in both, so the transistors' oscillator gains about 0.8 ps a cycle over the model after the hold, against the drift of -1.45 ps a cycle that both took from cycles 0 to 2. That is the creep of the bias after the hold that attempt 6 of phase_step_agreement named, and a model that follows the measured drift is the next attempt for that row.
