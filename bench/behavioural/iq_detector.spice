* iq_detector, behavioural stand-in: holds iq_late low
.subckt iq_detector clk_i clk_q iq_chop ref_clk iq_late vdd vss
riq iq_late vss 1meg
.ends iq_detector
