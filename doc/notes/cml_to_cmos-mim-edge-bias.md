# Trim bank carries collapse at ss_hot

The first trim bank sized each bit as one MIM capacitor whose drawn area, with the model's 0.15 µm edge term, was exactly 2^k units. The buffer testbench (bench/cells/cml_to_cmos.spice) at ss_hot then gave a 1.35 ps step from code 0 to 1 but only 0.21 ps from 31 to 32. Setting one bit at a time at ss_hot showed bit 5 worth 28 units instead of 32. The same bank at ss with 27 °C gave 0.15 ps at the 31 to 32 carry, while tt at 125 °C gave 0.94 ps, so the cause was the corner and not the temperature.

The high capacitance corner widens the MIM edge term from 0.15 µm to 0.245 µm (0.055 µm in the low corner). A small capacitor gains more from it than a large one, so sizes that are binary at nominal are not binary at the corners.

Bits 1 to 5 now repeat one 1 × 2.15 µm cell (1, 2, 4, 8 and 16 instances) and bit 0 is a single 1 × 1 µm cell, so the edge term scales every upper bit alike. Only the bit 0 to bit 1 ratio moves with the corner. With this bank the same testbench swept all 63 transitions at ss_hot and every step lay between 0.92 and 1.24 ps.
