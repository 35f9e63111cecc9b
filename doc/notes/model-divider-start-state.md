# Divider edge run gave no feedback edge at ss_hot

The model bench's divider edge run held cp_en high from the start. At ss_hot the operating point left program_counter in a state from which it never counted, so fb_clk stayed low and the bench failed with "the divider gave fewer than two fb_clk edges". The run at tt had counted from the same start by chance.

The counter's start state is reached only through cp_en low while the clock runs. The run now holds cp_en low for eight clock periods and raises it through a kit inverter, as the loop bench's divider-delay run does.
