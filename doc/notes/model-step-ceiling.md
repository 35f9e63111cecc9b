# A 10 ps step ceiling moved the model bench's noise figures

The ISF transient of the model bench (about 270 ns with a 5 ps step ceiling) took 177 CPU seconds at tt, the largest single run of the bench. With a 10 ps ceiling, as in the ring runs, it took 93 s. In a signoff run at tt (`signoff sim signoff/qpll.toml model --corner tt` on commit d9f1a4d with that change, the .sens transfers of the note on the ring noise transfers and the divider run below, model estimate) ring_noise_dbc went from −84.68 to −84.16 dBc/Hz, the upconverted share from 61.1% to 64.9%, jitter_ring_ps from 20.383 to 21.570 and jitter_ps from 20.559 to 21.739. Recomputing the same points with the old ISF and the new transfers gave −84.68 dBc/Hz again, so the move comes from the ISF. Its fitted sensitivity at the eight operating points changed by up to 1.8 × 10¹² rad/C on peaks near 2.6 × 10¹³, and single kicks changed by far more, so the phase step a 0.4 fC kick leaves depends on the step ceiling there. The ISF run keeps its 5 ps ceiling. Whether 5 ps is itself fine enough was not checked with a smaller ceiling.

The edge run of the dividers with a 10 ps ceiling moved jitter_dividers_ps from 1.077 to 1.130 in the same run, and its timing noise by up to 17% at single frequencies in a run by hand. It keeps 5 ps as well. Ending that run after three reference periods in place of four left the timing noise within 4 × 10⁻⁹ of the old one, because the last feedback edge is taken in both, and that cut is kept.
