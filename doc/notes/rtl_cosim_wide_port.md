# Output vector wider than 32 bits through d_cosim

The logic drives 59 inverted pins (out_vec[58:0]) through one d_cosim instance. With a single 59-bit port, every output bit at or above 31 was wrong in ngspice: a test module driving bits 0, 40 and 58 high showed bits 0, 31 and 32 high instead.

## Cause

The Verilator shim that `ngspice vlnggen` compiles tests each output bit with `1 << i` on a 32-bit int. For a port that Verilator stores in 64 bits, shifts of 32 and more wrap and bit 31 sign-extends.

## Fix

hanvern_cosim drives out_vec as two ports, out_high[28:0] (out_vec[58:30]) and out_low[29:0] (out_vec[29:0]). Both must stay between 17 and 32 bits wide, because Verilator lists ports of one storage class in declaration order, so d_cosim still receives out_vec[58] first and out_vec[0] last. The instance line and node order are unchanged. The input vector (23 bits) is not affected.
