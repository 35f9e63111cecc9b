# Pump sink for icp0 ran 21% low

The first three-bit pump used NMOS sink fingers 1.5 µm wide, so the icp0 sink (three fingers, 4.5 µm in all) was the only sink narrower than 7 µm. In the pump deck at tt every code with icp0 set read 2.5 to 3.5% more up than down current at 0.85 V, and the icp0 sink gave 2.38 µA instead of 3 µA. A deck of single devices showed the cause. The kit's nfet_01v8 models are binned on total width, so at equal finger width and bias the current per finger was 0.58 µA at one finger, 0.52 µA at three, 0.47 µA at four and 0.66 µA at six or more.

Every mirror finger is now 3 µm wide, so the narrowest mirror device (icp0, three fingers) is 9 µm wide and all of them fall in one bin. The same deck then matched up and down within 0.36% at 0.85 V for every code at tt, and within 0.8% at every corner.
