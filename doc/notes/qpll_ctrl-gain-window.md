# Pump-gain measurement too coarse with 64-cycle windows

With one 64-cycle window at each gain preset, the count difference D between vlo and vhi is about 6 to 13 counts over the three corners. One count of quantisation then moves the pump code by a step, and the loop gain of the six cold-start cases of the logic bench lay between −15.1% (ss_hot, N = 16) and +12.6% (tt, N = 12) of target.

Each gain window is now 128 reference cycles long, and GAIN_TARGET is doubled to 128 to match, so the rule still aims at code 3 at tt and N = 16. The same six cases now lie between −8.3% (ff_cold, N = 16) and +4.2% (ss_hot, N = 12), and the bench fails a cold start whose loop gain is more than 20% from target. Because D is measured over the longer window, the band-end judgment compares the count at vmid with D instead of 2 D. The two longer windows add 2.56 µs, so every cold start now locks at 19.1 µs.
