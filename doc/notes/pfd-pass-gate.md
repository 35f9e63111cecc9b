# PFD pass gate sizing did not remove the pump offset

The complement outputs (up_b, dn_b) pass through an always-on pass gate and one inverter, while the true outputs pass through two inverters. With minimum pass gates (0.42/0.15 µm) the pump testbench (bench/cells/pump.spice at tt, code 3, vctrl held at 0.85 V) showed a net charge of −3.9 fC at zero offset, so the down current ran about 40 ps longer than the up current.

Two other pass gates were tried in the same run. A 1 µm wide gate gave −6.7 fC, and a 0.6 µm long gate gave −12 fC. The minimum gate was kept. The remaining charge comes mostly from the steering switches, whose source nodes (ps, ns) move during each crossover and settle into vctrl or vdum depending on which switch is on, so it is left to the static phase error budget rather than trimmed in the detector. Widening the steering switches for headroom at ss_hot later brought the same run to −2.9 fC at 8 µm and −2.7 fC at the final 12 µm.
