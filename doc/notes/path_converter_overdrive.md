# Converter skew from low overdrive in the input inverter

The self-biased input inverter of clock_converter sits at its own trip point, near 0.33 V, and the ring swing moves its gate only about 0.12 V either side. With rvt devices the overdrive at the crossing was so small that a 15 mV threshold shift on the input NMOS moved the rising path edge by 1.5 ps. The whole path came to 1.75 ps of edge skew (root sum of squares of the single-device shifts at tt, 4 GHz).

Every device of the converter, gate and buffer is now slvt. The larger overdrive cut the input NMOS share to 0.78 ps and the path total to 1.0 ps.
