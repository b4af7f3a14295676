.subckt div23 clk p modin out modout vdd vss

* x flop, next x = nand(x, y)
* 1 fin in the first stage: it has the whole low phase to settle
Nx_logic_up_x x_top x vdd vdd pmos_rvt l=20n nfin=1
Nx_logic_up_y x_top y vdd vdd pmos_rvt l=20n nfin=1
* clock devices sit next to the dynamic nodes, so the logic stacks can't share charge with them while the clock holds
Nx_clock_up x_first clk x_top vdd pmos_rvt l=20n nfin=1
Nx_logic_down_x x_first x x_stack vss nmos_rvt l=20n nfin=1
Nx_logic_down_y x_stack y vss vss nmos_rvt l=20n nfin=1
* 2 fins on the evaluate paths, which set the clock-to-output delay
Nx_precharge x_second clk vdd vdd pmos_rvt l=20n nfin=1
Nx_evaluate x_second x_first x_foot vss nmos_rvt l=20n nfin=2
Nx_evaluate_clock x_foot clk vss vss nmos_rvt l=20n nfin=2
Nx_out_up x x_second vdd vdd pmos_rvt l=20n nfin=2
Nx_out_clock x clk x_out_foot vss nmos_rvt l=20n nfin=2
Nx_out_down x_out_foot x_second vss vss nmos_rvt l=20n nfin=2

* y flop, next y = nand(out, modin, p)
Ny_logic_up_out y_top out vdd vdd pmos_rvt l=20n nfin=1
Ny_logic_up_modin y_top modin vdd vdd pmos_rvt l=20n nfin=1
Ny_logic_up_p y_top p vdd vdd pmos_rvt l=20n nfin=1
Ny_clock_up y_first clk y_top vdd pmos_rvt l=20n nfin=1
* 2 fins: three in series
Ny_logic_down_out y_first out y_stack1 vss nmos_rvt l=20n nfin=2
Ny_logic_down_modin y_stack1 modin y_stack2 vss nmos_rvt l=20n nfin=2
Ny_logic_down_p y_stack2 p vss vss nmos_rvt l=20n nfin=2
Ny_precharge y_second clk vdd vdd pmos_rvt l=20n nfin=1
Ny_evaluate y_second y_first y_foot vss nmos_rvt l=20n nfin=2
Ny_evaluate_clock y_foot clk vss vss nmos_rvt l=20n nfin=2
Ny_out_up y y_second vdd vdd pmos_rvt l=20n nfin=1
Ny_out_clock y clk y_out_foot vss nmos_rvt l=20n nfin=2
Ny_out_down y_out_foot y_second vss vss nmos_rvt l=20n nfin=2

* output inverter
* 3 and 2 fins: the next cell presents eight clock gates
Nout_up out x vdd vdd pmos_rvt l=20n nfin=3
Nout_down out x vss vss nmos_rvt l=20n nfin=2

* modout = modin and x and y
* 1 fin up, 2 fins in the series stack: the modulus path has a whole input period
Nmod_up_modin mod_bar modin vdd vdd pmos_rvt l=20n nfin=1
Nmod_up_x mod_bar x vdd vdd pmos_rvt l=20n nfin=1
Nmod_up_y mod_bar y vdd vdd pmos_rvt l=20n nfin=1
Nmod_down_modin mod_bar modin mod_stack1 vss nmos_rvt l=20n nfin=2
Nmod_down_x mod_stack1 x mod_stack2 vss nmos_rvt l=20n nfin=2
Nmod_down_y mod_stack2 y vss vss nmos_rvt l=20n nfin=2
* 2 fins: modout of the first cell is the divider output
Nmodout_up modout mod_bar vdd vdd pmos_rvt l=20n nfin=2
Nmodout_down modout mod_bar vss vss nmos_rvt l=20n nfin=2

Cx_top x_top vss {0.15f*cscale}
Cx_first x_first vss {0.15f*cscale}
Cx_stack x_stack vss {0.15f*cscale}
Cx_second x_second vss {0.15f*cscale}
Cx_foot x_foot vss {0.15f*cscale}
Cx x vss {0.15f*cscale}
Cx_out_foot x_out_foot vss {0.15f*cscale}
Cy_top y_top vss {0.15f*cscale}
Cy_first y_first vss {0.15f*cscale}
Cy_stack1 y_stack1 vss {0.15f*cscale}
Cy_stack2 y_stack2 vss {0.15f*cscale}
Cy_second y_second vss {0.15f*cscale}
Cy_foot y_foot vss {0.15f*cscale}
Cy y vss {0.15f*cscale}
Cy_out_foot y_out_foot vss {0.15f*cscale}
Cout out vss {0.15f*cscale}
Cmod_bar mod_bar vss {0.15f*cscale}
Cmod_stack1 mod_stack1 vss {0.15f*cscale}
Cmod_stack2 mod_stack2 vss {0.15f*cscale}
Cmodout modout vss {0.15f*cscale}
.ends div23
