* loop_filter, behavioural stand-in
.subckt loop_filter vctrl vmid lf_preset vdd vss
r1 vctrl mid 20k
c1 mid vss 16p
c2 vctrl vss 1p
spreset vctrl vmid lf_preset vss preset_switch
.model preset_switch sw(vt=0.9 vh=0.1 ron=1k roff=1t)
.ends loop_filter
