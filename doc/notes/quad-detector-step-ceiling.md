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

## Time points at the clock edges

Steps placed at the edges were tried next, on a copy of the same sample 1 deck. Two pulse sources with no load set a breakpoint pair 30 ps before and 10 ps after each clk_i and clk_q crossing of that deck (their delay after the sine's zero crossing read from its waveform), and the clk_q pair followed each change of skew through `alter`, with a 40 ps ceiling between. The run took 54 223 time points against 83 856 at 10 ps, and ended at −1.8125 / +3.5625 at the source (−2.449° / +3.045° at the pins, against −1.995° / +2.625°), further off than the plain 50 ps ceiling.

The detector's edges are not confined to a few instants. The four clock edges of each 1.25 ns period, the chain and XOR edges behind them and the slow rise of the 200 fF loads cover most of the period. Even with the breakpoints and a 40 ps ceiling the deck took some 15 ps a step, and the 50 ps and 100 ps ceilings above cost about as much CPU as 20 ps, so the truncation error alone holds the search near 50 000 points. No placement of steps can then save much more than a third against 10 ps, and the settings above that come near that count already moved the thresholds. The KLU solver (`.option klu`) and `bypass=1` were also tried on the first 100 ns of the deck: device evaluation took 13.4 s of 18.2 s with KLU, the solver changed the rest by about a second, and bypass changed nothing.

## 12.5 ps tried in CI, not kept

The bench then stepped the detector deck at 12.5 ps, and held the last search's skew for 6 ns, long enough to measure it at the pins, instead of two reference cycles. That takes the search from 83 856 to about 64 500 time points. In `signoff sim` runs on the schematic at commit 7fa8750 (`--corner tt --samples 5 -j 2` and `--corner ss_hot,ff_cold --samples 0 -j 2`), every search ended where the 10 ps deck of the CI run at 63393f3 ended, at the three corners and for the first five samples, and the thresholds at the pins moved by 0.001° to 0.046°.

The `.ci/run` at commit 22f28ac then ran all ten samples at 12.5 ps. Samples 6 and 8, which had not been run by hand, ended elsewhere: sample 6's chop-high search at −1.8125° in place of −1.6875°, and sample 8's chop-low search at −3.5625° in place of −3.3125°, two and four times the last step. Their codes moved from −7 to −6 and from −11 to −10, and their errors after trim from +0.261° to +0.078° and from +0.033° to −0.168°. The ring table and the swing fed to the detector deck were those of the earlier run, so the step alone moved them. The bench was put back to the 10 ps step and the two-cycle hold, and the quad figures are again those of the run at 63393f3. Five samples were too few to show that a step holds every threshold.
