# Prescaler divided by 2 with mc high

The first prescaler divided by 2 instead of 3 with mc high at every frequency from 0.4 to 2.5 GHz at tt, and only reached 3 at 3 GHz. The run was the frequency sweep of the prescaler testbench (the first form of `bench/cells/prescaler.spice`) at tt.

In the first flop's input stage the clocked PMOS sat next to vdd, with the a and b/mc PMOS between it and x1. While clk was high the node between those devices stayed charged to vdd, and when b fell the b PMOS turned on and shared that charge onto x1, which rose to about 0.8 V. The evaluating second stage read that as a high input, so a was set one cycle early and the swallowed cycle was lost.

The clocked PMOS of both input stages now sits next to the output node (x1, x2), so the logic stack is cut off from it while clk is high. With that order the prescaler divides by 2 and 3 up to 4 GHz at tt.
