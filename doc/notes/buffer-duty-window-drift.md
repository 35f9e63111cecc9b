# Duty window still drifting at the end of the buffer deck

The buffer bench reads each output's duty cycle over the last eight cycles of a 60 ns run that starts from the ring's balanced operating point. Ending the run earlier was tried, to cut the mismatch samples' cost, by reading the same eight-cycle window with its end at 30, 35 and 40 ns in the waveforms of a sign-off run at commit 23722c9 (the tt and ss_hot corners and the 20 samples at each).

The duty cycle still moves at 60 ns. Between the windows ending at 40 and at 60 ns it fell at tt in 40 of 42 outputs, by up to 0.154%, and at ss_hot it moved by −0.11 to +0.11% with no common sign. A window ending at 35 ns would move 38 of the 42 tt outputs towards 50%, by up to 0.29%, which would favour the duty row at tt, where it is missed. The run keeps its 60 ns, and the duty figures stay those of a window that has not fully settled. The bench's duty_settle_pct, the change between the last window and the one before it, gave 0.025% for tt sample 1 and shows the size of that drift in every run. A start from the band trial's state, meant to settle the run sooner, was tried as well and did not (design note 'Duty run started from the band trial's state did not settle sooner').
