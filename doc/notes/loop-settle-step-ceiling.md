# Settling run's static phase error moves with its step ceiling

The loop bench's settling run (transistor bias_gen, ref_buffer, pfd, charge_pump and loop_filter around the behavioural ring and divider) runs 2.13 µs on a 50 ps step ceiling. Its static phase error is the mean PFD error over the last ten cycles, and it rests on the small difference between the up and down pulses of each PFD event. A larger ceiling was first tried to cut the run's cost, on a copy of the tt settling deck of the sign-off run at commit 63393f3, changing only the `tran` line.

| ceiling | time points | phase error 1, 5 and 20 cycles after the step (ps) | mean of the last ten cycles (ps) |
|---|---|---|---|
| 25 ps | 87 127 | −865.3, −127.4, +185.4 | +13.17 |
| 50 ps (the bench's) | 45 996 | −869.2, −127.8, +179.3 | +22.15 |
| 100 ps | 26 650 | −890.6, −148.8, +133.6 | −26.80 |
| 200 ps | 17 127 | −897.5, −117.3, +137.2 | +12.25 |

The figure moved by 9 ps when the ceiling was halved and by 49 ps when it was doubled, so the bench's figure carried an error of that order from its step alone, and the pump bench's zero-charge skew at the lock point read 17 to 34 ps below it at every corner.

The cause was ngspice's charge tolerance, not the ceiling (design note 'Pump charge passed over by the default charge tolerance'). The settling run was then run by hand at every corner at 50, 25 and 12.5 ps, before and after `.option chgtol=1e-17` was added to its deck, with `make settle-ceilings CORNER=... CEILINGS=50,25,12.5` (bench/loop.py --settle-ceilings) on commit 606b43d with this part's bench changes. The runs before the change set the option aside in a scratch copy of the bench's module.

| corner | default chgtol: 50 / 25 / 12.5 ps (ps) | chgtol 1e-17: 50 / 25 / 12.5 ps (ps) | time points at 50 / 25 / 12.5 ps with chgtol 1e-17 |
|---|---|---|---|
| tt | +22.20 / +12.34 / +14.73 | +14.93 / +14.87 / +14.68 | 69 288 / 107 682 / 186 396 |
| ss_hot | −13.87 / −3.46 / −2.65 | −2.38 / −2.43 / −2.44 | 66 503 / 104 655 / 180 642 |
| ff_cold | −27.85 / +4.00 / −1.04 | −0.19 / 0.00 / −0.03 | 69 318 / 108 635 / 188 916 |

With the option, halving the 50 ps ceiling moves the static phase error by 0.2 ps at most, so the ceiling stays at 50 ps. The run takes about 1.5 times the time points that it took with the default tolerance (45 603 to 46 748), about 130 CPU seconds a corner on a loaded machine. In every run vctrl ended within 0.05 mV of its preset.
