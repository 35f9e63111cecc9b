# Error after trim was not settled

The error after trim came from a run of its own that started the ring at the code found and read the window from 41 to 46 ns. That window was not settled. Hand runs on the schematic (bench/quad.py at commit 1539506, and the same decks run longer) gave:

| corner, sample, code | 41 to 46 ns | later 5 ns windows of the same start |
|---|---|---|
| tt, no mismatch, 0 | −0.074° (halves −0.092° and −0.055°) | |
| tt, seed 1, −18 | +0.540° | +0.658° at 51 ns, then +0.68° to +0.71° up to 240 ns |
| tt, seed 2, 11 | +0.483° | +0.540° at 51 ns, then +0.59° to +0.60° up to 160 ns |
| ss_hot, no mismatch, 0 | −0.260° | −0.085° at 51 ns, then +0.00° to +0.02° from 81 to 300 ns |

So the decay after the start has a part far slower than the 6.5 ns one that set the 40 ns start. It needs about 60 ns at tt and 90 ns at ss_hot, and the window read 0.12° to 0.27° low.

The run after trim now reads its window from 91 to 96 ns. The code-stepping run that builds the table still starts at 40 ns, so its first code-0 window carries the same offset (−0.082° at tt and −0.276° at ss_hot at 41 ns, against +0.017° and +0.287° at 121 ns). The table's zero is the mean of its three code-0 windows, and that offset was not removed from it.
