# Comparison operators in ngspice control scripts

In a `.control` block, `let x = a > b` redirects the output of `let` to a file named b and assigns a to x, and `<` is read as an input redirection. The first TDC bench therefore added up voltages instead of bits. Benches use `gt`, `lt`, `ge` and `ne` instead, and thresholds are taken from the measured supply so that they follow the corner.
