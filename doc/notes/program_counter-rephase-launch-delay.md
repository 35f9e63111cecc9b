# Re-phase late by the cp_en launch delay

The characterisation deck of the program counter put the first fb_clk edge up to 1.28 ns after the reference edge plus N input periods at ss_hot and N = 16, against one input period (1.25 ns). The count started from cp_en, caught on both edges of pre_out, so the launch flip-flop and the cp_en wire (0.49 ns at ff_cold and 0.70 ns at ss_hot in the deck) were added to the re-phase. The error spans one input period over the clock phases, and at ss_hot that delay pushed the whole span past the limit.

The count now starts from ref_clk. While cp_en is low, every high phase of ref_clk runs the count from the first pre_out edge after the reference edge with fb_clk gated off, and the count is cleared one pre_out cycle after ref_clk falls. A cp_en launched on that reference edge only keeps the count running and releases fb_clk, so its delay no longer enters the re-phase as long as it arrives before ref_clk falls. The rising-edge and falling-edge captures take the start through the same cell, so the one-period span is not widened by a difference between them. A delay buffer on fb_clk (about 0.17 ns at tt) centres the span between the slow and the fast corners.

With both changes the deck's largest error over the four phases is 0.56 ns at ss_hot and 0.73 ns at ff_cold for N = 16, and 0.88 ns at ff_cold for N = 12 (input period 1.67 ns).
