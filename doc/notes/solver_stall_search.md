# Search for the cause of the solver stalls

The ff stalls were narrowed down on a tree that did not land (the same circuits as the landed ones, with the repairs of the fine-DAC reference, comparator, sub cell and divider that are still being rebuilt). The smallest deck that still stalled was an ff power-up of the ring with two phase paths and their samplers. ngspice names band0 first in its "trouble with node" message, but removing the band banks only moved the stall, so band0 is the first node in the report and not the cause.

Two fixes were built and withdrawn.

- The band and trim bank switches were biased clear of vss (inner nodes held at a fraction of vdd or at the cell foot instead of ground). The stalls at ff went, but at ss the band and trim steps fell, because the switches then see less gate drive. Withdrawn, since the range and trim rows come first.
- A single 2 ps maximum step for every run. It removed the ladder but put the tt loop past the time of the sign-off run. Withdrawn.

The benches keep the 5, 3 and 2 ps ladder, and the stalls stay open in signoff/pending as solver_stalls.

## The tt loop deck at larger steps

The loop deck of the tt loop run of the sign-off run of commit 6279665 was copied and run, four decks side by side, for 8 and 19 ns with one change each (CPU seconds from /usr/bin/time):

| Change | Result |
|---|---|
| none, 3 ps maximum step, 8 ns | 341 s, 2712 time points |
| 5 ps maximum step, 8 ns | 259 s, 1650 time points |
| reltol 2e-3, or trtol 10, at 3 ps, 8 ns | 338 and 342 s, the same 2711 and 2712 points |
| 5 ps, 19 ns; with minbreak 1e-13, gmin 1e-11 or itl4 100 | "timestep too small" at 17.5707 ns in each |
| 4 ps, 19 ns | "timestep too small" at 17.4117 ns |
| 5 ps with method gear, or with rshunt 1e12 or 1e10 | "timestep too small" at 17.4157 ns |

The time points sit at the maximum step at 3 and at 5 ps, so the CPU time of the loop runs goes with the inverse of the step, and the tolerances do not move it. A 5 ps run that wrote the logic pins up to its stall shows what happens there: at 17.41 ns, 33 ps after the third reference edge, the logic enables the comparators (cmp_en) and the phase gates gate0 and gate1 and steps the fine code, for the first time since power-up; the 4 ps and gear runs stop at that moment, the 5 ps runs 160 ps later, just after the stop edge at 17.48 ns. Three more 5 ps runs of the same deck, each with one logic pin driven by a source instead of the logic, separate the two:

| Change at 5 ps | Result |
|---|---|
| cmp_en held off (comparators never strobe), 19 ns | no stall, 587 CPU seconds |
| gate0 and gate1 held closed, 19 ns | "timestep too small" at 17.4457 ns |
| cmp_en held on from power-up, 19 ns | "timestep too small" at 1.551 ns |
| cmp_en held on, with the sa_flop of each bb_comparator replaced by a load on its clock, 6 ns | no stall, 152 CPU seconds |

So the stalls of the tt loop deck at 5 ps come with the sa_flop inside bb_comparator once its strobe runs; the sixteen sa_flops of the TDC, which run from power-up, do not stall it. The flop reads two grants of the arbiter, and a strobe that comes while the race is close leaves the flop to regenerate from near balance. The next step is a comparator deck that stalls alone at 5 ps, then a change of the flop's drive or of the strobe timing that the comparator bench judges. The runs keep their 3 ps first step until then.

## Charge tolerance

A comparator bench deck (two bb_comparators with their edge drivers, from the comparator bench at tt) stalls at a 5 ps maximum step within a nanosecond, with ngspice naming the arbiter's grant node, where the bench itself runs at 2 ps. It takes 2 CPU seconds, so eight input offsets from 0.0625 to 20 ps were run for each change (5 ps maximum step):

| Change | tt decks that stalled | ff decks that stalled |
|---|---|---|
| none | 7 of 8 | 8 of 8 |
| chgtol 1e-15 | 7 of 8 | |
| chgtol 1e-16 | 0 of 8 | 0 of 8 |
| chgtol 1e-17 | 0 of 8 | |
| method gear | 6 of 8 | |
| abstol 1e-10 | 5 of 8 | |
| the sa_flop's keepers removed, or 0.3 fF on its outputs | 5 and 6 of 8 | |

At ss none of the eight stalled, with or without the change. ngspice's default charge tolerance, 1e-14 C, is a hundred times the charge on the 0.15 fF nodes of this kit at 0.7 V, so the truncation error of those nodes barely limits the step; at 1e-16 C it does. The same change on the first 2.5 ns of the ff oscillator table (the band0 stalls) removed the stall at 3 ps (1097 time points against 833 with the step pinned at 3 ps) but not at 5 ps; at 1e-17 C neither stalled, with 2188 and 2265 points. On the tt loop deck at 3 ps, 1e-16 C took 298 CPU seconds for 8 ns with 2791 points, against 341 seconds and 2712 points without it, with other runs beside each. At 5 ps with 1e-16 C the tt loop deck ran past the comparators' first strobe, where it had stalled at 17.57 ns without it, to 18.7 ns when it was stopped, but its steps are then set by the truncation error and the run went slower than at 3 ps (about 53 against 37 CPU seconds a nanosecond).

So a charge tolerance of 1e-16 C is the candidate repair of the stalls: it does not make the runs shorter, but it may let every run keep one step and drop the ladder. It changes every transistor figure a little, and needs a whole sign-off run before it goes into the [spice] options of signoff/hanvern.toml; that has not been run.

## Metastability filter in the comparator

A metastability filter between the arbiter and the flop was built and withdrawn. Each side's win output passed the other grant through a pmos gated by its own grant, so it rose only once its grant was a threshold below the other, and the strobe also waited for either win output (the first clock-buffer stage became a nor). The flop read the win levels through two inverters instead of the grants. The comparator bench decks of the charge-tolerance table above, at 5 ps and tt, gave:

| Comparator | tt decks that stalled |
|---|---|
| reading the grants | 7 of 8 |
| filter, flop reading the win outputs | 1 of 8 |
| filter, flop reading the win outputs through two inverters | 0 of 8 |

The one deck that still stalled with the bare win outputs did so as the flop fired on a resolved race while its win output was still rising, at 0.63 V, from a grant that was itself still recovering.

The filter moved neither threshold nor sense. The comparator bench gave 0 ps at tt, ss and ff and 0.8125 ps worst over the 8 seeds (0.75 ps without it), with every seed within 0.125 ps of its value without it; the seeds draw an offset for each transistor in netlist order, so the flop's draws moved with the added devices. The comparator-sense bench moved from codes 16 and 48 toward balance at tt, ss and ff. Its tt deck at 5 ps stalled when the first strobe fired, with the race resolved and the flop's inputs at the rails, and ran past that point with a charge tolerance of 1e-16 C, so that stall lies in the flop's regeneration at a 5 ps step and not in a close race.

The loop bench with the filter (runs of the bench outside the sign-off run, schematic):

| Corner | Steps | Stalls | Result |
|---|---|---|---|
| tt | 5 ps first | the full settle at 6.02 ns, before the comparators are enabled | completed at 3 ps: lock spread 2.07 ps, phase-step agreement 4.8% |
| ss | 5 ps for every run | none | lock spread 0.68 ps, phase-step agreement 10.5% (24.5% in the sign-off run of commit 46b9836, transistor cycles at 3 ps), 18.9 CPU minutes |
| ff | 5 ps first | the held timing run at 0.28 ns at 5 ps, at 10.4 ns at 3 ps, and on its last point at 2 ps | the same timing deck with the comparator as built completes at 3 ps |
| ff | timing and transistor cycles at 2 ps, the timing run ending 1 ps later | one, in the settling run at 3 ps | lock spread 1.67 ps, phase-step agreement 34.1% (6.99% in the sign-off run), 46.8 CPU minutes |

So the filter took the strobe out of the stalls of the comparator bench and of the ss loop, and the ss transistor cycles ran at 5 ps and met phase-step agreement. It did not remove the other stalls (the tt settle and the ff timing run, the latter made worse at 3 ps), and at ff the transistor cycles corrected the step to 6.2 ps where the model ended at 14.6 ps, so phase-step agreement, met at ff, was missed. The same ff loop bench without the filter, with only the timing run at 2 ps and 1 ps longer, gave 35.3% (preset fine code 27.81, lock spread 1.69 ps), where the sign-off run with the timing run at 3 ps gave 6.99% (fine code 28.0). The miss therefore comes from the step of the timing run, which sets the ff preset, and not from the filter. The filter was withdrawn because it forces the ff timing run down to 2 ps; it can come back once the ff preset no longer depends on that step.

## Charge tolerance in the sign-off configuration

The charge tolerance of 1e-16 C went into the [spice] options with every ff run at 3 ps, and each bench was run alone with it (`signoff sim`, schematic, own runs with other work keeping the 8 cores loaded). The block benches kept their figures: sub_line gave the same trim span, balance and step ratio at tt and ss to the last digit, the model bench stayed within its rows at every corner (bandwidth 9.005, 10.795 and 8.339 MHz), and the oscillator, hop_kick, divider, pushing and comparator rows kept their status. The comparator-sense deck ran at 3 ps at ff with no stall, and so did the new ff oscillator table.

Every ff run of the loop deck still stalled at 3 ps on the band nets: the band run 9.9 ns in, the settle run 1.0 ns in, the timing run 10.2 ns in and the transistor cycles near 32 ns, in the cycles bench and in the loop bench alike. Both hop_kick decks stalled at 3 ps at ff too. Those runs start at 2 ps again, so the step ladder stays. The tolerance also costs time on some decks: the tt divider_fast deck took 265 CPU seconds with it against 211 without, and the first 2.5 ns of the tt oscillator deck rejected 172 of 1091 time points against 1, while a sub_line span deck took the same 64 seconds either way. The tolerance stays in the options, because every bench was last run with it.

## The ff spacing search at 3 ps

The ff spacing search starts at 1.5 ps, below the ladder, because it stalled at 2 ps before the charge tolerance went in. With the tolerance, an own run of `signoff sim signoff/hanvern.toml spacing --corner ff` on commit 53cd4a0 with the search and the measurement at 3 ps (a copy of the tree, schematic) ran seed 1's search at 3 ps to its end (8611 time points against 14303 at 1.5 ps), and its measurement stalled at 3 ps and ran at 2 ps. Seed 2's search stalled at 3 ps and then at 2 ps, at 11.20 ns, so the bench failed. The ff search stays at 1.5 ps.
