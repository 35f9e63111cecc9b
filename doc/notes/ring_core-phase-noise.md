# Ring phase noise is far above its budget

The model bench puts the free-running ring at -82 dBc/Hz at 1 MHz from 800 MHz at tt (band 9, vctrl 0.815 V), against the -100 dBc/Hz that the jitter budget assumes. About two thirds of it is white noise folded down from the carrier's harmonics, and the rest is noise near the offset, flicker included, upconverted through the DC term of the ISF.

The kicks show why. A 0.4 fC kick on a ring node moves the phase by up to 0.04 rad, so the charge swing of a node is only about 10 fC (0.4 V on roughly 25 fF). The noise current of the latch, pair and load devices on each node is large against so small a charge.

The fix is more charge on every node at the same frequency: a larger swing, or more node capacitance with a proportionally larger tail and lower load resistance. Phase noise falls as the square of that charge for the same device noise, so the 18 dB needed calls for about eight times the charge, which the ring's 7 mW budget cannot carry alone. The fix is not applied yet. The jitter row stays pending until it is.
