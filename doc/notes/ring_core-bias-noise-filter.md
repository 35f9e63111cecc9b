# Replica noise on the ring's tail bias

This is the second recorded attempt on the jitter row. The first, the five-times ring core, is in 'Ring core scaled for charge and speed'.

The model bench's ring noise was split by device in a hand run at tt (bench/model.py with a line that runs the ring noise sum once for each device alone, on the design of commit 9559607 with the high poly band taps). At 1 MHz, where the ring gives −84.7 dBc/Hz, the shares were:

| devices | share of L(1 MHz) | of which upconverted slow noise |
|---|---|---|
| ring input-pair tails (xma3, xmb3) | 26.8% | 11.4% |
| replica OTA that drives vtail (xmob5, xmob6, xmob3, xmob4) | 25.1% | 25.1% |
| replica tails and steering bias (xm16, xm18, xm8, xm9) | 17.7% | 17.7% |
| ring latch tails (xma6, xmb6) | 9.6% | 4.0% |
| ring latch pairs (xma4, xma5, xmb4, xmb5) | 9.4% | 0 |
| ring load resistors | 5.2% | 0 |

So about 43% came from the replica, as noise on vtail that moves every tail of the ring at once. The same bench gave 20.56 ps of jitter, 20.38 ps of it from the ring.

A 200 kΩ xhigh poly resistor (0.35 µm by 30 µm) was placed between the ring_core's vtail port and the gates of its four tails, whose 2 pF or so puts a pole near 400 kHz. The model bench at tt then gave −85.83 dBc/Hz at 1 MHz and 18.36 ps of jitter (18.17 ps from the ring), with the loop gain, bandwidth and lock time within 0.1 of their values before.

The change was not kept. The replica sets vtail anew for every band, and behind the filter the ring's tails would take some 2 µs to follow a band step, while the controller counts 8 reference cycles (160 ns) after each band change. Waiting for the filter in each of the six band trials would add about 11 µs to the 19.1 µs lock time, against the 25 µs limit. A smaller resistor settles sooner but keeps less of the gain, and the tails' own channel noise, a third of the total, is not touched by any filter.

## Third attempt

The replica's OTA input pair and mirror (xmob3 to xmob6) were made four times the area at the same W/L (input pair 24 µm by 1 µm, mirror 12 µm by 1 µm), which cuts their flicker noise four times at the same current. The model bench at tt gave −85.36 dBc/Hz at 1 MHz and 19.33 ps (19.14 ps from the ring), against 20.56 ps, with the loop gain and lock time as before. The mirror's pole moves four times lower with its gate area, and the replica loop's step response after a band change was not run again, so the change was not kept either.

The two changes together can at best remove the replica's 43% of the ring noise, which would leave about 15 ps. The rest comes from the ring's own tails, latches and loads, and halving it needs about twice the ring's charge at the same swing, which is beyond the ring's share of the power budget in the plan.
