# Skewed rails gave an offset that chopping kept

The first transmission-gate detector took its clk_i and clk_q complements straight from the first splitter inverter, with rail inverters of 1.0 µm PMOS over 0.65 µm NMOS. The characterisation deck (bench/cells/iq_detector.spice at tt, 800 MHz, 10 ps steps) put the chop-low threshold at −0.19° and the chop-high threshold at −0.24°, so the chopped offset was −0.22°, most of the 0.3° budget.

Both states moved together, so the error was a real skew between the phases and not a gate or comparator offset. The complementary rails were one inverter apart and their rising edges were slow, so each gate's select pair switched with an overlap that depended on the data level. The copy of each gate with clk_q as data then no longer mirrored the copy with clk_i as data. Driving the clk_q crossover selects through inverters like the clk_i ones changed nothing (−0.20°), which ruled out the select lines.

The complement now passes an always-on transmission gate and one inverter, so both rails are two stages from the pin. Weak cross-coupled keepers sit on the rails, and the splitter PMOS are 1.5 µm. In short runs of the same bench the chop-low threshold moved from −0.19° to −0.10° with the matched complement and rail keepers, to −0.04° with further keepers on the splitter outputs and to −0.02° with the wider PMOS (the last two estimated from one point with the 23.6 mV/° gain). The splitter keepers were later removed for power, and the deck now gives −0.06° and −0.10° at 800 MHz.
