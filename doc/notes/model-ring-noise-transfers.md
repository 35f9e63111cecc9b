# Ring noise transfers spent their time in gmin stepping

Each ring noise point of the model bench took about 45 CPU seconds at tt, almost all of it in the 87 operating points that gave the DC transfer of a 1 nA injection on every unheld net (ringnoise_0 of `signoff sim signoff/qpll.toml model --corner tt` at commit d9f1a4d, run again alone by hand). Every one of those operating points fell back to dynamic gmin stepping, 685 Newton iterations and about 0.5 s. The prescalers on the buffer outputs cause it. With the ring nodes held, their dynamic nodes have no defined DC level, and Newton does not settle on them even when it starts from the converged solution.

These ways of making the operating points cheaper were tried and not kept.

| attempt | result |
|---|---|
| one DC sweep of a selector source, each injection a B source that is on at one step | every step went back to gmin stepping (661 iterations a step), 49 s against 45 s |
| the KLU solver | six operating points in 4.5 s against 2.9 s |
| the prescalers left out of the deck | the first operating point failed gmin and source stepping and settled 2.6 × 10⁶ away on dphi/dt, where a transfer moves it by about 10⁴ |
| a 1 GΩ shunt on every node (rshunt) | Newton converged in 33 iterations, but the shunt leaks 1 nA at 1 V, as much as the injection |
| `.option noopiter gminsteps=3` (three fixed gmin steps, no Newton try first) | 176 iterations an operating point and 13.5 s a point at tt, with every figure of a signoff run at tt unchanged, but at ss_hot each of the three-step runs failed and fell back to slower stepping, 110 CPU seconds a point, and ring_noise_dbc moved from −83.90 to −83.93 dBc/Hz and jitter_ps from 21.550 to 21.482 (signoff run at commit 7895aae) |

Each point now runs one DC sensitivity analysis (.sens) after its .noise run, in place of the injections. It moves every parameter of the deck against the single factored operating point of the default stepping, and so gives the transfer of every injection source at once. Against the 86 injections it agreed within 0.22% on every transfer above 10⁹ at tt and within 0.06% at ss_hot (dphi/dt per ampere, against up to 3 × 10¹⁴ for the replica's nets). Seven transfers changed sign at tt and one at ss_hot, all below 5 × 10⁶, where the old differences were at the rounding of the operating point. Recomputing the eight tt points with these transfers moved the ring's noise at 1 MHz by less than 10⁻⁴ dB. A point takes about 20 s, because .sens also moves every kit model parameter of every device. Each move that leaves a device without a channel makes BSIM4 print an error, about 30 000 of them a point, and the bench leaves those lines out of the log and the error check of these runs.
