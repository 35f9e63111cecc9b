# Hand runs without the kit's ngspice settings

The characterisation decks and the loop bench run by hand gave the ring about 10% faster than the same decks under `signoff sim` (band 8 at tt and vmid: 829.7 MHz by hand, 750.9 MHz under signoff), so the band search picked band 7 by hand and band 10 under signoff.

Cause: signoff runs ngspice with the kit's settings (`set ngbehavior=hsa`, from the kit's ngspice spinit), which the kit's spinit gives as needed for the nf and W of its device lines. A hand run in a folder with no .spiceinit uses ngspice's own mode, and the multi-finger devices of the ring then simulate differently. Which expressions differ was not traced.

Fix: bench/cells.py and bench/loop.py --corner copy the kit's spinit into the run folder as .spiceinit. The block figures of the datasheet that came from hand runs before this fix were taken without it, and say so.
