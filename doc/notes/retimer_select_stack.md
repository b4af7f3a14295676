# Stop delay depended on the position of the selected phase

The first 8 to 1 select used two and-or-invert gates with four-high PMOS stacks. When the selected phase rose, the charge on the stack nodes between the selected pair and the gate output had to be removed through the same branch, so the branch next to the supply was the slowest. With the phase loads balanced the stop delay still ranged from 49.5 to 55.6 ps at tt, and the steps from 28.4 to 37.7 ps against 31.25 ps.

The select is now eight identical tristate inverters on one node, each with its enable devices at the rails and its phase devices at the shared node. Every selected phase then drives the same path into the same node.
