# Detector power over 0.3 mW

With keepers on both the splitter outputs and the rails, 0.63 µm PMOS in every transmission gate and 50 kΩ gate loads, the characterisation deck (bench/cells/iq_detector.spice at tt, 800 MHz) drew 365 µW from the detector supply, against 300 µW.

Short transients of the same bench located the power. Removing all eight keeper inverters took 352 µW down to 254 µW, since each keeper fights its driver at every edge. The four 5 fF wire estimates on the rails accounted for 55 µW, and minimum PMOS in the XOR gates saved 14 µW.

The splitter keepers were dropped (the rail keepers hold the skew), every transmission gate is at minimum width, the gate loads are 120 kΩ and the rail buffers have 0.55 µm NMOS and 1.25 µm PMOS. The deck now gives 297 µW, with every threshold within 0.1° of quadrature.
