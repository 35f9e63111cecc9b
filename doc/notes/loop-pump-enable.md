# Pump enabled by cp_en dumped its dummy node into the filter

With the PFD fixed, the same short loop run at tt still showed vctrl stepping up by 20 to 30 mV at each of the first reference edges after cp_en rose, while the pump path alone (pfd, charge_pump and loop_filter, cp_en high from the start) moved vctrl by 5 mV the right way for the same edges. While cp_en is low the pump turns off its bias, and with it the follower that holds the dummy node at vctrl. After cp_en rises the follower's 10 µA tail needs some hundred nanoseconds to bring the 2 pF dummy node back, and meanwhile each pulse shares the difference with the filter.

The pump's enable in qpll_analog now follows en_bias, so the follower is settled long before the loop closes. cp_en still holds the PFD cleared and the divider in its start state, so no pump current reaches vctrl before the loop closes. The next short run re-phased to −0.37 ns and the loop then slowed the ring after the 1 ns step, as it should.
