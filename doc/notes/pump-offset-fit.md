# Pump bench offset read from a straight line over a bent charge curve

The first pump bench took the zero-charge offset from a straight-line fit of the net charge per cycle at three programmed feedback skews (0 and ±300 ps). At ff_cold the reference receiver and the two feedback inverters differ by only about 10 ps, so the skews at the PFD pins were −210, +77 and −513 ps, and the charge is not a straight line over that span. The bench then read −102.8 ps at 0.85 V, which missed the offset row, and +50 ps at 0.45 V.

A sweep at ff_cold with vctrl held at 0.45 V and code 3 showed why. The charge per cycle was −5.0, +0.2, +1.4, +2.7 and +5.0 fC at pin skews of −200, −111, −15, +86 and +194 ps, so the slope is about half of Icp between −111 and +86 ps and more than twice Icp below −111 ps. At code 0 the curve is flat between −111 and +86 ps.

The bench now programs five skews within ±200 ps of zero at the pins, averages three cycles at each, and interpolates the zero between the two skews whose charges straddle it. The same ff_cold run gives −60.1, −64.9 and −54.5 ps at 0.45, 0.85 and 1.25 V. The bent curve itself is left as it is, and the loop at ff_cold will see a lower detector gain than Icp near lock.
