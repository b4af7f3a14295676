# Divider bench found no operating point

The first divider bench fed the supply from a constant source and let ngspice solve the operating point. The TSPC nodes that only hold charge have no DC solution, so gmin and source stepping both failed and the run stopped before the transient.

The divider, prescaler and retimer benches ramp the supply from 0 to vdd in 50 ps and start the transient with uic. The state the chain wakes up in is arbitrary, so every measurement is taken after restart or after the second output edge.
