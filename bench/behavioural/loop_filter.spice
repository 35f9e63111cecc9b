* loop_filter, behavioural stand-in
.subckt loop_filter vctrl vmid vlo vhi lf_preset lf_preset_lo lf_preset_hi vdd vss
r1 vctrl mid 11.2k
c1 mid vss 27.9p
c2 vctrl vss 1.74p
spreset vctrl vmid lf_preset vss preset_switch
spreset_mid mid vmid lf_preset vss preset_switch
spreset_lo vctrl vlo lf_preset_lo vss preset_switch
spreset_lo_mid mid vlo lf_preset_lo vss preset_switch
spreset_hi vctrl vhi lf_preset_hi vss preset_switch
spreset_hi_mid mid vhi lf_preset_hi vss preset_switch
.model preset_switch sw(vt=0.9 vh=0.1 ron=1k roff=1t)
.ends loop_filter
