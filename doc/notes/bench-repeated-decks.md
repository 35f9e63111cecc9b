# Benches ran the same decks again, and twice as many ngspice processes as cores

Two causes of CI cost lay outside any one deck.

**The same decks ran more than once.** At each corner the gain bench ran the model bench's band searches, band tables and pump run, deck for deck, and the loop and pump benches ran some of them a third time. The loop-gain fault ran the gain bench's ring decks once more, although its patch changes only charge_pump. Every quad and buffer run also found its band with the controller's successive approximation, five or six ring trials, although the band it reaches is nearly always the corner's usual one.

The fix has two parts:
- **Shared runs.** The benches of one sign-off run now share the runs of identical nominal decks (`SharedRuns` in bench/loop.py). A deck is known by a hash of its text, the corner header's text and every subcircuit that it reaches. The first bench to start it runs it, and the others take its waveform and log, or wait while it runs. A fault's patch changes the hash of every deck that reaches the patched cell, so a fault run takes only the decks that its patch leaves as they were.
- **Band walk.** The quad and buffer benches walk one band at a time from the band that the corner's search reached in CI (`band_walk` in bench/loop.py and the buffer bench's search deck). While the frequency rises with the band code, the walk ends on the code of the successive approximation, and it fails on a band that breaks that rise.

`.ci/run` at commit b0a01fb printed every row figure of the run at 7d68357, the run before these changes. Its buffer bench took 34.4 CPU minutes against 42.5, its gain bench 2.6 against 14.6, and the loop-gain fault 1.2 against 12.4.

**The machine was oversubscribed.** The same run still took 262 CPU minutes against 282, because other benches grew. Its loop bench at ff_cold ran the same decks as at 7d68357 and took 32.3 CPU minutes against 20.0, and 23.2 minutes wall against 18.6. signoff runs eight benches at once, and the loop, model, gain, pump and ring benches each run up to four decks side by side. So the load stood at 16 to 18 on 8 cores for much of the run. By hand, one ring deck of the gain bench took 9 to 10 CPU seconds alone, and 9 to 13 with up to seven copies beside it on the 8 cores. In the run at 7d68357 the gain bench's decks, nearly all ring decks, took about 12.5 CPU seconds each.

The fix: every ngspice run of a sign-off run now holds one of as many lock files as the machine has cores, for as long as it runs (`CoreSlots` in bench/loop.py). The kernel frees the lock of a process that ends. The loop bench asks for a free core ten times as often as the others, because its ff_cold run ends the sign-off.

`.ci/run` at commit f24d817, which added the bound, printed every row figure of the run at 7d68357 again. It took 30.4 minutes wall and 234 CPU minutes, and the load, read three times during the run, stood near 8. Its loop bench at ff_cold took 23.6 CPU minutes and 12.7 minutes wall. The quad bench, which shares no decks, took 81.5 CPU minutes against 78.3 at 7d68357, so the bound did not lower the cost of a deck that ran in both. What it saved came from the load: the loop bench's runs got their cores when they asked, and the wall time fell from 40.3 to 30.4 minutes. A second run of the same benches, at commit 6952e36, took 36.0 minutes wall and 270 CPU minutes, with the loop bench at ff_cold at 17.1 minutes wall and the quad bench at 89.8 CPU minutes. So the machine itself moves a run's cost by some 15%, and the share of the fall that the bound made is not known to better than that.
