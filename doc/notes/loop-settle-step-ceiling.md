# Settling run's static phase error moves with its step ceiling

The loop bench's settling run (transistor bias_gen, ref_buffer, pfd, charge_pump and loop_filter around the behavioural ring and divider) runs 2.13 µs on a 50 ps ceiling, about 46 000 time points at tt and 4 CPU minutes. A larger ceiling was tried to cut it, on a copy of the tt settling deck of the sign-off run at commit 63393f3, changing only the `tran` line.

| ceiling | time points | phase error 1, 5 and 20 cycles after the step (ps) | mean of the last ten cycles (ps) |
|---|---|---|---|
| 25 ps | 87 127 | −865.3, −127.4, +185.4 | +13.17 |
| 50 ps (the bench's) | 45 996 | −869.2, −127.8, +179.3 | +22.15 |
| 100 ps | 26 650 | −890.6, −148.8, +133.6 | −26.80 |
| 200 ps | 17 127 | −897.5, −117.3, +137.2 | +12.25 |

The static phase error rests on the small difference between the up and down pulses of each PFD event, and it moved by up to 49 ps when the ceiling was doubled, so the 50 ps ceiling was kept. Halving the ceiling to 25 ps moved it by 9 ps, to +13.2 ps, at twice the time points, so the bench's figure carries an error of that order from its step alone. The static phase error limit is ±100 ps. The 25 ps run took 184 CPU seconds on a loaded machine, and was run at tt only.
