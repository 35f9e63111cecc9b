# Band search counted no feedback edges with cp_en low

The controller ran band search and the pump-gain measurement with cp_en low and the filter preset, and raised cp_en only to close the loop. Since the program counter now starts its count from ref_clk, it gives fb_clk edges only while cp_en is high. With cp_en low it runs its count during the high phases of ref_clk and holds fb_clk low, so every search trial and both gain windows would have read a count of zero on the circuit. The sampled loop model behaves the same way, and with the earlier RTL the logic bench found no lock within 40 µs in its tt cold start at N = 16.

The PFD in qpll_analog is now held cleared while cp_en is low or any of lf_preset, lf_preset_lo and lf_preset_hi is high. The controller raises cp_en together with the vmid preset when band search starts, so the divider counts while the pump is held and vctrl sits at the preset. After the second gain window the controller drops cp_en for 8 reference cycles with the vmid preset high, which returns the divider to its start state. It then raises cp_en and releases lf_preset on one reference edge, where the divider re-phases and the PFD is released. The logic bench flags a close that does not meet these rules as a failed case. A copy of the RTL that kept cp_en high through the close failed cold_start_tt_n16 this way.
