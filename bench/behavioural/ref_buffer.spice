* ref_buffer, behavioural stand-in
.subckt ref_buffer ref_in ref_clk vdd vss
bout ref_clk vss v = 0.5*v(vdd, vss)*(1 + tanh(20*(v(ref_in, vss) - 0.5*v(vdd, vss))))
.ends ref_buffer
