# Duty cycle spread from a small front end

The first sizing used 0.5 µm NMOS and 1 µm PMOS in the self-biased input inverters and in the stage after them. A prototype netlist of the cell, driven and loaded as in the buffer testbench at tt and 800 MHz with kit mismatch on, gave duty cycles from 49.2% to 52.6% over seeds 1 to 8, so one seed missed the 52.5% limit. The output delay spread over the same seeds was 44 ps.

The input inverter's self bias removes its own offset, but the trip point of the next inverter is not matched to it. Any difference moves both crossings of the amplified sine in opposite directions, and the small devices made that difference large.

Both stages now use 1 µm NMOS and 2 µm PMOS. Over ten seeds at tt the duty cycle spread fell to a standard deviation of about 0.35% and the delay to about 4.5 ps. The input load stays under 6 fF.
