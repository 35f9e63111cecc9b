# Benches ran the same decks again, and twice as many ngspice processes as cores

Two causes of CI cost lay outside any one deck.

**The same decks ran more than once.** At each corner the gain bench ran the model bench's band searches, band tables and pump run, deck for deck, and the loop and pump benches ran some of them a third time. The loop-gain fault ran the gain bench's ring decks once more, although its patch changes only charge_pump. Every quad and buffer run also found its band with the controller's successive approximation, five or six ring trials, although the band it reaches is nearly always the corner's usual one.

**The machine was oversubscribed.** signoff runs eight benches at once, and the loop, model, gain, pump and ring benches each ran up to four decks side by side, so the load stood at 16 to 18 on 8 cores for much of the run at b0a01fb. There the loop bench at ff_cold ran the same decks as at 7d68357 and took 32.3 CPU minutes against 20.0. By hand, one ring deck of the gain bench took 9 to 10 CPU seconds alone, and 9 to 13 with up to seven copies beside it on the 8 cores.

## First fix, since taken out

- **Shared runs.** The benches of one sign-off run shared the runs of identical nominal decks, known by a hash of the deck, the corner header and every subcircuit that it reached. The first bench to start a deck ran it, and the others took its waveform and log.
- **Core slots.** Every ngspice run of a sign-off run held one of as many lock files as the machine has cores, found by climbing from $SIGNOFF_DIR to the sign-off run's folder.
- **Band walk.** The quad, buffer and loop benches walk one band at a time from the band that the corner's search reached in CI (`band_walk` in bench/loop.py and the buffer bench's search deck). While the frequency rises with the band code, the walk ends on the code of the successive approximation, and it fails on a band that breaks that rise. This part is kept.

`.ci/run` at commit f24d817 printed every row figure of the run at 7d68357 in 30.4 minutes wall and 234 CPU minutes. But a shared result was judged under the name of a bench that never ran it: the gain bench at ff_cold spent 0.18 CPU minutes, so its loop_gain figure came from the model bench's waveforms, and a planted fault's run took the clean run's waveforms for the decks its patch left alone. The hash also missed the .spiceinit that signoff writes, files included by path and ngspice itself. The core slots tied the benches together through files outside their own folders, so a change in signoff's folder layout or a `signoff sim` beside CI would have bound the wrong runs.

## Fix

Both were taken out at commit 9bd1c5a. Every bench runs every deck it reads in its own run folder and shares nothing. A bench runs at most BENCH_WIDTH ngspice processes at once, and `make check` runs signoff with the cores divided by that width.

CI runs at width 1 with eight jobs. `.ci/run` at commit 1da4ded printed every row figure of the run at f24d817 in 37.7 minutes wall and 232 CPU minutes. Each deck costs less CPU time than under the oversubscribed runs: the quad bench, which never shared a deck, took 71.2 CPU minutes against 81.5 at f24d817 and 78.3 at 7d68357.

Width 1 runs the loop bench's decks one after another, so its run at ff_cold took 17.1 minutes wall, of which the two short runs took 10.8 CPU minutes. By hand with `signoff sim` on the benches of commit 9bd1c5a, that run took 11.0 minutes wall and 19.5 CPU minutes at width 2 and 21.9 minutes wall at width 1, with other benches on the machine. Width 2 would need four jobs. The quad and buffer runs are chains in which each deck waits for the one before, so four jobs of width 2 leave four cores idle while they run, and a schedule of the same run times on four jobs in signoff's order ends after about 48 minutes. Width 1 was kept, and the loop bench's run over 15 minutes stays in the pending list.
