# Narrow pfet fingers abort the run at ff_cold

The divider switch of bias_gen was first drawn as a pfet_01v8 of 5 µm in four fingers (1.25 µm each, L = 0.15 µm). The prototype deck of the reference with its divider (scratch, ff_cold) stopped before the transient with a BSIM4 parameter check error, "Vsat at current temperature is not positive", in the bin that holds that finger width. The same device ran at tt and ss_hot.

The switch is now 32 µm in eight fingers of 4 µm, which lies in a bin that passes at −40 °C and also gives the on-resistance the divider ratio needs. Other cells should avoid pfet_01v8 fingers near 1.25 µm at minimum length, or run ff_cold before settling on a width.
