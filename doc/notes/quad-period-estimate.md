# Period taken from both edges of a clock

The first window measurement in the quad bench took the clock period from the spacing of the rising and falling clk_i edges together. In the detector run at tt, the pins then read a skew of −0.25° where the source had −0.44°, and the period came out 0.2% short.

When the duty cycle is not 50% and a window holds one more edge of one direction than of the other, the mean spacing of the merged edges is no longer half a period. A 0.2% error in the period moves the 90° reference by 0.2°.

The period is now the mean spacing of rising edges averaged with that of falling edges, which gave 1.25000 ns at the pins of the same run and a skew within 0.02° of the source.
