# Comparator bits without a synchroniser

## Cause

cmp[3:0] changes at the comparators' strobe, once a ring cycle and asynchronously to ref_clk. rtl/vernier.sv took it through `late = chop ? cmp : ~cmp` straight into code, result, score and first on one reference edge. Near balance the decisions are random, so a bit that changes inside the flops' window can load a code of 31 as 0 or 63 (about 13 ps on both odd phases of the pair) or end a search in the wrong half. The logic and model benches are zero-delay and two-state, and their model comparator changes on the clock edge, so they passed.

## Fix

Each bit passes two flops on ref_clk (cmp_meta, cmp_sync), and every decision reads cmp_sync. A decision sees the bit as sampled two edges before it, which leaves the comparator 2 cycles after a trim moves in a search step and 6 in tracking.

The model comparator (model/sub_line_model.sv) takes its bit on the first ref_clk edge after the trim moves, a cycle later than the ring's strobe would, so SETTLE at 4 is the least that the model benches accept. On a copy of the tree with SETTLE at 3, the logic bench failed 4 checks, pair 1 ending 1.52 ps off at trim 40, because each search step read the bit of the previous code. With TRACK at 17, which the 4-bit timer loads as 1 (a decision every 2 cycles, the synchroniser's latency), each decision read the bit of the previous chopper state and pairs 0, 1 and 2 railed at 0, 63 and 0. The model was left as it is, since it is the slower of the two.

## Test

tests/test_cmp_synchroniser.py checks the synthesised netlist: each cmp bit drives the data pin of one flop only, and that flop drives one more flop on ref_clk (doc/logic.md). The logic bench's vernier_track case checks that tracking still reaches a known balance at 36 cycles a code. The flow's constraint that declares cmp asynchronous is not written yet.

The runs with the synchroniser were made with `signoff sim`, one corner a run. The model bench and comparator_sense at tt ran at commit 8b3f252, and comparator_sense at ss and ff at commit 294a08b, which has the same rtl/ and models.

| Run | Before the synchroniser | With it |
|---|---|---|
| model, vernier_settle_ns at tt, ss, ff (model) | 248, 248, 248 | 248, 248, 248 |
| comparator_sense, codes from 16 and from 48 (schematic) | 16 to 19, 48 to 45 at every corner | 16 to 19, 48 to 45 at tt, ss and ff |
