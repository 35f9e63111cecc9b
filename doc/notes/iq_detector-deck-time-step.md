# Deck thresholds depended on the time step

With a 20 ps maximum step (62 points per 800 MHz cycle) the characterisation deck (bench/cells/iq_detector.spice at tt) put the 800 MHz thresholds at +0.05° and +0.01° and the gain at 16.7 mV/°. The same netlist with 10 ps steps gave −0.06° and −0.10° and 22.6 mV/°. A short run of the chop-low point with 5 ps steps gave −0.054° against −0.057° at 10 ps, and 20 ps with trtol=1 gave +0.016°.

The quadrature sources are behavioural and give the simulator no breakpoints, so at 20 ps each 45 ps clock edge and each gate output edge at twice the clock rate is resolved by two or three steps, and the error shows up as phase. The deck now uses 10 ps at both frequencies.
