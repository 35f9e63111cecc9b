# Filter presets too slow for the gain measurement

The gain measurement presets the filter to vlo and then to vhi, waits 8 reference cycles, and counts over the next 64. With the first divider (19 units of about 1.3 kΩ) and 2/4 µm preset switches, the taps have a source resistance near 6 kΩ against about 30 pF of filter, so the time constant was about 0.25 µs. A deck of bias_gen and loop_filter at tt gave a mean vctrl over the count window 9.3 mV above its final value on vlo and 19.7 mV below it on vhi, so the measured span was 16% short (22% at ss_hot).

The divider units are now a third of their resistance (res_high_po_5p73, with M15 three times wider to keep vmid at 0.472 vdd), and the switches are 4/8 µm. The same deck gives errors of 1.0 and −2.9 mV at tt and 2.2 and −5.2 mV at ss_hot, a span 2.1% and 4.0% short. The divider now draws about 0.2 mW more.
