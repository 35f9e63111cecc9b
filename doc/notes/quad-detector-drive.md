# Detector thresholds moved by the drive's edges

The first detector run of the quad bench drove clk_i and clk_q from behavioural sources through one kit inv_12 each into 200 fF. At tt both chop states flipped at −0.45° (ss_hot −0.94°), so chopping removed none of it and the trim search settled on code 2 with −0.44° left after trim. The cell's characterisation deck, with inv_4 drivers and no output load, gives −0.06° and −0.10°.

Into 200 fF the kit inverter rose in 197 ps and fell in 80 ps (20 to 80%), while the output buffers in the ring run rise and fall in about 110 ps. The kit cells have a PMOS to NMOS width ratio near 1.5, where the buffer's output stage has 3. The skew measured at the detector's pins stayed within 0.02° of the source's, so the shift came from the edge shapes and not from a skew between the drives. Which gates inside the cell turn unequal edges into phase was not isolated.

The detector is now fed by two cml_to_cmos cells at code 0, driven by sines of the ring's measured amplitude and common mode, into the same loads. At tt the thresholds are then +0.06° and −0.07°.
