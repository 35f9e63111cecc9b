# Loop bandwidth above its window at ss_hot and ff_cold

The model bench puts the closed-loop bandwidth at 2.18 to 2.51 MHz over N at tt, 2.79 to 3.13 MHz at ss_hot and 2.14 to 2.73 MHz at ff_cold, against the 1.6 to 2.4 MHz of the stretch row (runs build/signoff/model_tt, model_ss_hot and model_ff_cold, model estimate).

The pump-gain rule holds Icp Kvco / N near its target, but the filter resistor is not in it. At ss_hot the resistor is 13.3 kΩ against 11.2 kΩ at tt, so the same Icp Kvco / N gives about 20% more bandwidth. At ff_cold the ring gain is 680 to 780 MHz/V and the count difference between vlo and vhi is 24 to 33, so the rule asks for less current than code 0 gives and clamps there. At N = 12 Icp Kvco / N is then 25% over the target (the controller's cold start there reports a loop gain 24% over target).

The fix is not applied. Either the rule needs a range below today's code 0 (a smaller base current in the pump DAC), or the resistor must move less with the corner, or both.
