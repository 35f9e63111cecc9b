# One seed gave a different ring in each deck

In a hand run of the quad bench at tt with seed 1 (`python3 bench/quad.py --corner tt --seed 1`, commit 1539506), the band search read 816.9 MHz on band 4 at vmid, and the code-stepping run on the same band and vctrl ran at 854.5 MHz. At tt without mismatch the two agree within 1 MHz (782.9 and 781.9 MHz).

ngspice draws the kit's mismatch for each device as the netlist is expanded, so a device's draw depends on every instance placed before it. The ring deck of the band search drives every controller input of the top level through kit inverters, while the code-stepping deck drives fewer and adds the trim drivers and the detector, so the ring under one seed is a different sample in each deck. Adding one kit inverter ahead of the controller drivers in the band search's band 4 deck, with nothing else changed, moved the ring from 816.9 to 835.5 MHz.

So under mismatch the band is chosen for another ring than the one whose error is measured, which in this sample ran 6.8% above N times the reference, while the detector deck still drives its buffers at N times the reference. The detector deck's own draws are likewise not those of the detector in the code-stepping deck. The code-stepping run and the error after trim share one deck, so they see the same ring.

Not fixed. Placing the analog cells first, in one order, in every deck of a sample would give their devices the same draws, but that changes every mismatch figure and also concerns the other benches that split a sample over decks.
