* qpll analog top level
* wire loads are estimates at 0.1 fF/um of planned route length, 5 fF at least

.subckt qpll_analog ref_in en_bias en_vco cp_en lf_preset lf_preset_lo lf_preset_hi iq_chop
+ band0 band1 band2 band3 band4 swallow0 swallow1 swallow2 icp0 icp1 icp2 icp3 icp4
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ ref_clk fb_clk iq_late clk_i clk_q vdd vss

* bias and reference
xbias en_bias ib_cp ib_rep vmid vlo vhi vdd vss bias_gen
xref ref_in ref_clk vdd vss ref_buffer

* detector, pump and filter
* the pump stays biased with en_bias, and the pfd is held cleared instead.
* a pump enabled by cp_en starts with its dummy node far from vctrl, and the
* first pulses then dump that difference into the filter.
* the divider runs while cp_en is high, so band search counts with cp_en high
* and a preset holding the filter, and the pfd waits for both to allow it
xhold lf_preset lf_preset_lo lf_preset_hi vss vss vdd vdd released sky130_fd_sc_hd__nor3_1
xpfd_en cp_en released vss vss vdd vdd pfd_en sky130_fd_sc_hd__and2_1
xpfd ref_clk fb_clk pfd_en up up_b dn dn_b vdd vss pfd
xcp up up_b dn dn_b en_bias icp0 icp1 icp2 icp3 icp4 ib_cp vctrl vdd vss charge_pump
xlf vctrl vmid vlo vhi lf_preset lf_preset_lo lf_preset_hi vdd vss loop_filter

* oscillator
xrep en_vco ib_rep vctrl band0 band1 band2 band3 band4 vtail vsteer vhead vmid vdd vss replica_bias
xring i_p i_n q_p q_n vctrl band0 band1 band2 band3 band4 vtail vsteer vhead vmid vdd vss ring_core

* output buffers
xbuf_i i_p i_n trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 clk_i vdd vss cml_to_cmos
xbuf_q q_p q_n trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 clk_q vdd vss cml_to_cmos

* feedback divider, with an equal dummy on clk_q
xpre clk_i mc pre_out vdd vss prescaler
xpre_dummy clk_q vss pre_dummy vdd vss prescaler
xpc pre_out ref_clk cp_en swallow0 swallow1 swallow2 mc fb_clk vdd vss program_counter

* quadrature detector
xiq clk_i clk_q iq_chop ref_clk iq_late vdd vss iq_detector

* wire estimates
cw_ref_clk ref_clk vss 15f
cw_fb_clk fb_clk vss 10f
cw_pfd_en pfd_en vss 5f
cw_up up vss 5f
cw_up_b up_b vss 5f
cw_dn dn vss 5f
cw_dn_b dn_b vss 5f
cw_vctrl vctrl vss 20f
cw_vmid vmid vss 20f
cw_vlo vlo vss 20f
cw_vhi vhi vss 20f
cw_ib_cp ib_cp vss 20f
cw_ib_rep ib_rep vss 20f
cw_i_p i_p vss 5f
cw_i_n i_n vss 5f
cw_q_p q_p vss 5f
cw_q_n q_n vss 5f
cw_clk_i clk_i vss 10f
cw_clk_q clk_q vss 10f
cw_pre_out pre_out vss 5f
cw_mc mc vss 5f
cw_pre_dummy pre_dummy vss 5f
cw_vtail vtail vss 10f
cw_vsteer vsteer vss 10f
cw_vhead vhead vss 10f
.ends qpll_analog
