# Divider read its ratio bits through most of the output period

A ratio written while the divider ran could give one output period that was neither the old nor the new count, and in restart the divider held its output high.

## Cause

The cells of the divide-by-2/3 chain took their ratio bits straight from the pins. Each cell reads its bit when its modulus input is high, and the range bit went into the modulus path without a clock, so the bits were in use over the last 10 input periods before each output edge. Below ratio 16 the last cell kept toggling outside the modulus loop, so after a change to 16 its state was arbitrary and the first period could be eight input periods short. The restart gate stopped the chain just after an output edge, while the output was still high.

## Fix

Five latches hold the ratio bits. They are open for the input period that follows each output edge, when no cell reads its bit, and closed for the rest of the period. The first cell reads its bit on the input edge that makes the output edge, and cell 2 at ratio 12 reads its bit three input periods after it, so the window has at least one input period of margin on either side.

Below ratio 16 the last cell is parked by its own clock gate in the state it has one input period after an output edge at 16. The park signal follows the latched range bit only while stage2 is high. The latches open before stage2 rises, and a direct change could cut a clock pulse of the last cell.

Restart parks the chain one input period after an output edge, with the output low. The flop that marks that period is clocked by the gated clock, so it stays set while the chain is parked and the latches stay open for the ratio written with the restart. A second synchroniser flop makes up the extra input period, and the first output edge after release still comes a full ratio of input edges after the edge that samples the release.

The restart pin also opens the latches directly, so they take the ratio during a power-up restart that ends before the input clock runs. The period in progress when restart is asserted therefore ends at no set count, and the chain is parked within 36 input periods.

## Results

The figures below come from the divider and divider_fast benches on the schematic (`signoff sim signoff/hanvern.toml BENCH --corner CORNER`). The divider bench runs at 4 GHz and makes every change among ratios 12 to 16 with the ratio written early, midway and just before an output edge, then three restarts. The divider_fast bench makes every change with the ratio written just before an output edge, then two restarts, at the highest oscillator frequency of the corner.

| Corner | ratio_errors | restart_errors | fast_errors | Input for fast_errors |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 5.2 GHz |
| ss | 0 | 0 | 0 | 4.2 GHz |
| ff | 0 | 0 | 0 | 7.0 GHz |

The delay from the input edge to the output edge at tt is 54.4 ps, against 53.4 ps before the change, both from benches/blocks/divider.sp at 4 GHz run with benches/run_block.sh on the schematic.
