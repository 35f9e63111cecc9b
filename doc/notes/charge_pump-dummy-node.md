# Charge pump dummy node sagged during lone pulses

The first charge pump had no capacitor on vdum, so only the 10 µA follower held it. In the pump testbench (bench/cells/pump.spice at tt, code 3, vctrl held at 0.85 V) a 200 ps lone up pulse left the down sink drawing 100 µA from vdum alone. vdum fell from 0.84 V to 0.47 V and took more than 2 ns to recover, and the sink's drain node followed it. The net charge at ±200 ps was then only 0.6 to 0.75 of Icp times the offset, which reads as a soft dead zone.

A 2 pF MIM capacitor (C1) was added from vdum to vss. The same run now keeps vdum within 20 mV through every pulse, and the charge is linear in the offset from −200 ps to +200 ps.
