# Duty cycle off centre at ss_hot

With an 18 µm PMOS and a 6 µm NMOS in the output inverter, the buffer bench (signoff sim, schematic, no mismatch) gave 49.8% at tt, 51.9% at ss_hot and 49.2% at ff_cold. A hand run of the same duty deck that also wrote the buffer's inner nodes showed the ring, the input inverters and the latch within 0.1% of 50% at every corner. The output inverter alone added +1.7% at ss_hot, +0.4% at tt and -0.7% at ff_cold, so its own rise and fall delays into 200 fF set both the offset and the spread over corners.

Widening the NMOS alone moved every corner down by about the same amount and narrowed the spread only a little. A wider stage at a lower P to N ratio shortens both delays, so its skew moves less with the corner. The stage is now 36 µm over 14 µm. The same bench gives 49.2% at tt, 50.5% at ss_hot and 49.2% at ff_cold, and the buffer's supply current rises from 1.24 mW to 1.38 mW at tt.

With 20 mismatch samples at ss_hot (19 ran; sample 14 stopped on a runaway first Newton step inside iq_detector, since cured by 1 TΩ node shunts in the deck), the worst of the two outputs has a mean of 50.85% and a standard deviation of 0.76%, so three sigma reaches 53.1% against the 52.5% limit. Most of the spread comes from the ring itself. In the four worst samples at tt, the Q stage's own differential crossing already sat 1.1 to 1.9% from 50%, and the buffer passed it on.

With the wider stage, 19 of 20 samples at tt gave a mean of 48.79% and a standard deviation of 0.66% for the worse output, so three sigma reaches 46.8%. Even a perfectly centred buffer would need the spread below 0.83% for both outputs, and the Q output alone has 0.92%. This is the first recorded attempt on the duty rows; the next one has to reduce the spread of the ring's own crossing, whose device shares were not measured.

In that tt run, sample 9 stopped in the band search because its buffers took 14 ns to recover from the ring's start-up kick, and the search counted edges from 4 ns to 12 ns. The search now counts from 12 ns to 20 ns.
