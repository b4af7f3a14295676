# Search for the cause of the solver stalls

The ff stalls were narrowed down on a tree that did not land (the same circuits as the landed ones, with the repairs of the fine-DAC reference, comparator, sub cell and divider that are still being rebuilt). The smallest deck that still stalled was an ff power-up of the ring with two phase paths and their samplers. ngspice names band0 first in its "trouble with node" message, but removing the band banks only moved the stall, so band0 is the first node in the report and not the cause.

Two fixes were built and withdrawn.

- The band and trim bank switches were biased clear of vss (inner nodes held at a fraction of vdd or at the cell foot instead of ground). The stalls at ff went, but at ss the band and trim steps fell, because the switches then see less gate drive. Withdrawn, since the range and trim rows come first.
- A single 2 ps maximum step for every run. It removed the ladder but put the tt loop past the time of the sign-off run. Withdrawn.

The benches keep the 5, 3 and 2 ps ladder, and the stalls stay open in signoff/pending as solver_stalls.
