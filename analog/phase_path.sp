.subckt phase_path inp inn en out vdd vss
xconverter inp inn phase vdd vss clock_converter
xgate phase en gated vdd vss phase_gate
xbuffer gated out vdd vss phase_buffer
Cphase phase vss {0.15f*cscale}
Cgated gated vss {0.15f*cscale}
.ends phase_path
