# Supply node named like the vdd parameter

The first loop deck fed the core from a node named `vdd`, the same name as the corner's `.param vdd`. In the flattened netlist every device inside the core had its supply terminal on a node literally named `{vdd}`, which nothing drove, so the code drivers never switched and the fine DAC reference sat near 0 V. The standalone oscillator bench, with a shorter instance line, did not show it.

## Cause

ngspice's parameter substitution rewrote the port token `vdd` of the long core instance line (over a hundred nodes on continuation lines) as the expression `{vdd}`, which then became a node name.

## Fix

The command benches name the bench supply node `supply`. Block benches that pass `vdd` on short instance lines are unaffected, but new benches should follow the same rule.
