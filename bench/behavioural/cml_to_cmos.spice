* cml_to_cmos, behavioural stand-in
.subckt cml_to_cmos in_p in_n trim0 trim1 trim2 trim3 trim4 trim5 out vdd vss
bout out vss v = 0.5*v(vdd, vss)*(1 + tanh(40*v(in_p, in_n)))
.ends cml_to_cmos
