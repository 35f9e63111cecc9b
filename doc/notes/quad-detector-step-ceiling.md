# Detector deck thresholds move with its step ceiling

The quad bench's detector deck runs the detector's two successive-approximation searches on a fixed 10 ps ceiling, and it is the largest deck of a quad run: 83 856 time points and 3.5 minutes wall for tt sample 1 in a sign-off run at commit 23722c9, against about 2 minutes for the code table and 1.2 for the run after trim. A larger ceiling was tried to cut it, on copies of that run's detector decks (tt samples 1 to 5), changing only the `tran` line or the options.

| ceiling and options | sample 1 thresholds, chop low / chop high (degrees at the source) | CPU seconds |
|---|---|---|
| 10 ps (the bench's) | −1.5625 / +3.0625 | see below |
| 5 ps | −1.5625 / +3.0625 | 265 |
| 12.5 ps | −1.5625 / +3.0625 | 150 |
| 15 ps | −1.5625 / +3.0625 | 133 |
| 20 ps | −1.8125 / +3.0625 | 90 |
| 25 ps | −1.8125 / +3.0625 | 97 |
| 50 ps | −0.9375 / +3.0625 | 100 |
| 100 ps | −1.1875 / +3.0625 | 107 |
| 20 ps, reltol = 3e-4 | −1.5625 / +3.0625 | 190 |
| 25 ps, trtol = 3 | −1.5625 / +3.0625 | 166 |
| 50 ps, trtol = 1 | −1.5625 / +3.0625 | 224 |
| 50 ps, reltol = 1e-4 | −1.5625 / +3.0625 | 274 |

Above 15 ps the searches end up to 0.625° away, ten times their last step of 0.0625°. The 15 ps ceiling, the cheapest that kept sample 1, was then run on samples 2 to 5: samples 3 and 4 kept both thresholds, but sample 2's chop-low threshold moved from +1.9375 to +1.8125 and sample 5's from +1.9375 to +2.1875. A decision that a 5 ps change of ceiling flips lies within about 0.25° of the detector's threshold, so the deck's thresholds are repeatable only to about 0.25° against a step change, not to their 0.0625° step.

The 10 ps ceiling was kept, since no cheaper setting held every threshold of the five samples. The times were taken with other simulations running on the same machine, so they compare settings with each other only.
