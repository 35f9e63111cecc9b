# Ring phase noise is far above its budget

The model bench puts the free-running ring at -79.2 dBc/Hz at 1 MHz from 800 MHz at tt (band 10, vctrl 0.841 V), -77.7 dBc/Hz at ss_hot and -80.5 dBc/Hz at ff_cold, against the -100 dBc/Hz that the jitter budget assumes (runs build/signoff/model_tt, model_ss_hot and model_ff_cold, model estimate). The integrated jitter is then 36.2, 41.0 and 34.2 ps, almost all of it from the ring. About two thirds of it at tt is noise near the offset, flicker included, upconverted through the DC term of the ISF, and the rest is white noise folded down from the carrier's harmonics. The upconverted share is 72% at ss_hot and 49% at ff_cold. An earlier run of the bench, with sixteen operating points along the cycle and an older ring, had the shares the other way round at tt (two thirds folded at -82 dBc/Hz), so the split should be taken as coarse.

The kicks show why. A 0.4 fC kick on a ring node moves the phase by up to 0.04 rad, so the charge swing of a node is only about 10 fC (0.4 V on roughly 25 fF). The noise current of the latch, pair and load devices on each node is large against so small a charge.

The fix is more charge on every node at the same frequency: a larger swing, or more node capacitance with a proportionally larger tail and lower load resistance. Phase noise falls as the square of that charge for the same device noise, so the 18 dB needed calls for about eight times the charge, which the ring's 7 mW budget cannot carry alone. The fix is not applied yet. The jitter row stays pending until it is.
