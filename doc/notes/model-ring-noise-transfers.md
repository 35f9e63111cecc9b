# Ring noise transfers spent their time in gmin stepping

Each ring noise point of the model bench took about 45 CPU seconds at tt, almost all of it in the 87 operating points that give the DC transfer of a 1 nA injection on every unheld net (ringnoise_0 of `signoff sim signoff/qpll.toml model --corner tt` at commit d9f1a4d, run again alone by hand). Every one of those operating points fell back to dynamic gmin stepping, 685 Newton iterations and about 0.5 s. The prescalers on the buffer outputs cause it. With the ring nodes held, their dynamic nodes have no defined DC level, and Newton does not settle on them even when it starts from the converged solution.

These ways of reusing one solution were tried on that deck and not kept.

| attempt | result |
|---|---|
| one DC sweep of a selector source, each injection a B source that is on at one step | every step went back to gmin stepping (661 iterations a step), 49 s against 45 s |
| the KLU solver | six operating points in 4.5 s against 2.9 s |
| the prescalers left out of the deck | the first operating point failed gmin and source stepping and settled 2.6 × 10⁶ away on dphi/dt, where a transfer moves it by about 10⁴ |
| a 1 GΩ shunt on every node (rshunt) | Newton converged in 33 iterations, but the shunt leaks 1 nA at 1 V, as much as the injection |
| one DC sensitivity analysis (.sens) in place of the injections | the transfers agreed within 0.22% above 10⁹, but it took 17 s, because .sens also moves every kit model parameter of every device, and it printed about 30 000 BSIM4 errors for the moves that leave a device without a channel |

The points now run with `.option noopiter gminsteps=3`, which skips the first Newton try and takes three fixed gmin steps. An operating point then takes 176 iterations, and a whole point 13.5 s in place of 45 s. On the eight points of that run the transfers above 10⁹ (dphi/dt per ampere, against up to 3 × 10¹⁴ for the replica's nets) moved by at most 0.4%, 46 of the 688 transfers changed sign, all of them below 1.1 × 10⁷, and the ring's noise at 1 MHz moved by less than 10⁻⁴ dB.
