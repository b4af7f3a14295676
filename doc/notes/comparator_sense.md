# Comparator sense and the vernier's reading

Comparator s races the replica output (port r, through its clock converter) against main phase 2s+6 (port c). Its output is set when the edge routed to the first arbiter side wins, which is r with chop low and c with chop high (doc/notes/cmp_polarity_offset.md). A set bit with chop low therefore means that the replica edge is early, so the pair needs more delay and a higher trim code.

## Cause

rtl/vernier.sv read a set bit with chop low as a late pair, and the real-number comparator in model/sub_line_model.sv had been written to the same reading. The logic and model benches therefore trimmed every pair, while on transistors the trim loop had positive feedback. The comparator_sense bench showed it at every corner (schematic, before the fix). Each start moved away from balance by one code every four decisions, three codes in the run.

| Corner | Pair error at code 16 (ps) | Codes from 16 | Pair error at code 48 (ps) | Codes from 48 |
|---|---|---|---|---|
| tt | -12.97 | 16 15 14 13 | 14.48 | 48 49 50 51 |
| ss | -13.49 | 16 15 14 13 | 15.34 | 48 49 50 51 |
| ff | -12.31 | 16 15 14 13 | 11.44 | 48 49 50 51 |

A negative pair error is a replica edge ahead of main phase 6. The binary search was not run on transistors, but each of its decisions reads the bit in the same sense, so it would rail as well.

## Fix

The vernier now reads a set bit with chop low as an early pair and one with chop high as a late pair. The model comparator sets its bit when its offset-shifted view of the error is negative, so its threshold stays at the same pair error and the logic and model benches see the same closed loop as before. The comparator was left as it is, because the comparator bench reads its output in this sense and its threshold row holds.

On a copy of the tree with the vernier repaired and the model comparator left in the old sense, the logic bench failed 17 checks, and the pairs railed in both cold starts. The logic and model benches check the logic against the model only, and the comparator_sense bench checks it against the transistors.

## Results

From the comparator_sense bench on the schematic after the fix (signoff sim, one corner a run). Every start moved three codes toward balance in twelve decisions.

| Corner | Codes from 16 | Codes from 48 | sense_wrong_moves | CPU (s) |
|---|---|---|---|---|
| tt | 16 17 18 19 | 48 47 46 45 | 0 | 251.3 |
| ss | 16 17 18 19 | 48 47 46 45 | 0 | 251.6 |
| ff | 16 17 18 19 | 48 47 46 45 | 0 | 349.5 |

## Bench

benches/comparator_sense.py runs pair 0 of the sub line (sub cell, replica, both clock converters and the comparator) on the ring at the 4.0 GHz band of the corner and fine code 32, with the vernier, the mode switch and the falling-edge strobe enable of hanvern_logic in d_cosim. The vernier parameter CALIBRATE at 0 starts it tracking from TRIM without a search. The three absent sub cells are replaced by dummy input devices on their ring nodes. The logic runs on a 4 GHz bench clock so that the product's nine cycles a decision take 2.25 ns, about eight ring cycles a chop state. The codes on the trim drivers are read half a clock after each rising edge, and the pair error is read from the ring and replica waves between 4 and 12 ns, before the first step.

| Figure | Meaning |
|---|---|
| pair_error_from_16_ps, pair_error_from_48_ps | Replica edge minus main phase 6 edge at the start code |
| moves_from_16, moves_from_48 | Final code minus start code |
| decisions_from_16, decisions_from_48 | Chop changes, one a tracking decision |
| sense_wrong_moves | Starts that did not move toward the balance that the pair error asks for |

The codes passed go to codes.csv in the run folder. At tt the transient stalled at 5 ps and at ff at 3 ps, each about 0.1 ns after the comparator began to strobe, so the bench starts at 3 ps and at 2 ps at ff.
