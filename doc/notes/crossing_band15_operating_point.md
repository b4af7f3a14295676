# Operating point on band 15 at ss_cold

With the cells of commit 89ca313 the sub_line bench and the pushing bench both stop at ss_cold (SS, 0.665 V, -40 C, passives at 1.2) on band 15. ngspice cannot find the initial operating point of the transient. Dynamic gmin stepping, true gmin stepping and source stepping all fail, and the run ends with "Transient op failed, timestep too small" and trouble at node b0, the output of the band code driver for bit 0. Every step of the stall ladder fails the same way, since the transient never starts.

The failure does not depend on the sub line. The ring deck of the pushing bench (benches/crossing.sp, a DCO with delay cells as sub-line inputs) fails on band 15 at fine 32 as the sub_line deck does. It does not follow one band bit either. On the ring deck at fine 32 bands 0, 3 and 14 find their operating points, and bands 1, 8 and 15 do not, all with the same trouble at node b0. A numerical failure is therefore more likely than a circuit without a DC solution. With the earlier cells the sub_line bench never reached band 15 at ss_cold, because the ring gave one edge in the window of band 0.

## Attempts

Each attempt is an op-only run of the pushing deck on band 15 at fine 32 at ss_cold (schematic).

| # | Change | Result |
|---|---|---|
| 1 | none | fails, trouble at node b0 |
| 2 | rshunt of 1e12 ohm on every node | fails |
| 3 | 200 gmin steps, 200 source steps, 1000 iterations | fails |
| 4 | 2 and 3 together | fails |
| 5 | .nodeset of b0 to b3 at vdd | fails |

The cause is not found, and no change to the cells was tried.
