# Duty cycle at tt and ss_hot cannot both be centred by sizing

This is the third recorded attempt on the duty row at tt. The first is in the note 'Duty cycle off centre at ss_hot', the second is the ring core's five-times scaling in 'Ring core scaled for charge and speed', after which the CI run at commit bd7f25f gave 46.85 to 49.97% at tt (19 of 20 samples) and 47.77 to 52.15% at ss_hot.

## Where the offset comes from

A hand run of the buffer bench without mismatch (bench/buffer.py at each corner, with the duty run also writing the buffer's inner nodes, commit 1539506) gave each stage's duty cycle, taken in the phase of the output.

| node | tt (%) | ss_hot (%) | ff_cold (%) |
|---|---|---|---|
| ring, differential | 50.00 | 50.00 | 50.02 |
| after the front end and keeper | 50.26 | 50.90 | 50.36 |
| pre (mp3n, mn3n) | 48.55 | 49.71 | 48.65 |
| load (mp4, mn4) | 49.07 | 49.80 | 49.59 |
| out (mp5, mn5, 200 fF) | 48.71 | 50.10 | 48.85 |

Every stage adds its own skew, and the sum at ss_hot lies 1.4% above tt. Four single changes were run at tt and ss_hot, and each moved ss_hot 1.23 to 1.44 times as far as tt.

| change | tt (%) | ss_hot (%) |
|---|---|---|
| mn4 14 to 20 µm | +0.94 | +1.35 |
| mp3n and mp3p 6 to 7 µm | +1.03 | +1.27 |
| mn5 14 to 12 µm | +0.54 | +0.73 |
| mp2n and mp2p 2 to 2.4 µm | −0.79 | −1.05 |

No mix of these moves tt by about +1% while ss_hot stays put, so sizing alone cannot centre both corners.

## Spread

The tt spread set the tt miss. Seeds 1 to 8 at tt (the buffer bench by hand with --seed, the same draws as the bench's samples) gave a worse-output standard deviation of 0.75% with the 1 µm front end. Twice its width gave 0.52% and three times 0.49%, so the front end's mismatch was most of it, and the rest does not scale with the front end.

## Change kept

The front end is now three times wider (6 µm PMOS and 3 µm NMOS in both inverters of each side), and mp3n and mp3p are 6.8 µm. Without mismatch, the same bench gives 49.06% at tt and 50.83% at ss_hot. With the front end at three times and mp3 at 7 µm, seeds 1 to 8 gave a mean of 48.97% and a standard deviation of 0.49% at tt (three sigma 47.49 to 50.44%) and 51.31% and 0.28% at ss_hot (50.46 to 52.16%). The 6.8 µm chosen lowers both corners by about 0.2% and 0.25%, to keep the met ss_hot row away from its upper limit. With it, the buffer bench's 20 samples (signoff sim, bench buffer, commit 9559607 with the ring's high poly taps) give three sigma of 47.25 to 50.41% at tt, which still misses the 47.5% limit, and 50.15 to 52.17% at ss_hot, which meets it.

The wider front end loads each ring node with more capacitance (0.72 of the swing now reaches the gate, against 0.87), and the band search picks one band higher at tt and ss_hot. Each buffer draws 1.63 mW at tt, against 1.38 mW.

The tt row stays missed after this third attempt. Centring both corners needs a buffer whose edges do not depend on its P to N ratio, for example a final stage driven from both chains, which is a new topology rather than a sizing.
