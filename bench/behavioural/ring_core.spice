* ring_core and replica_bias, behavioural stand-in: a phase integrator with
* exponentially spaced bands and a fine range of 12% over the vctrl window
.subckt ring_core i_p i_n q_p q_n vctrl band0 band1 band2 band3 band4 @RINGBIAS@ vdd vss
bcode code vss v = (v(band0, vss) > 0.9 ? 1 : 0) + 2*(v(band1, vss) > 0.9 ? 1 : 0)
+ + 4*(v(band2, vss) > 0.9 ? 1 : 0) + 8*(v(band3, vss) > 0.9 ? 1 : 0)
+ + 16*(v(band4, vss) > 0.9 ? 1 : 0)
bfreq phase vss i = -2*3.14159265*420e6*exp(v(code, vss)*ln(1250/420)/31)
+ * (1 + 0.15*(v(vctrl, vss) - 0.85))*1e-12*(time > 0 ? 1 : 0)
cphase phase vss 1e-12
rphase phase vss 1e12
bi_p i_p vss v = 1.0 + 0.2*cos(v(phase, vss))
bi_n i_n vss v = 1.0 - 0.2*cos(v(phase, vss))
bq_p q_p vss v = 1.0 + 0.2*sin(v(phase, vss))
bq_n q_n vss v = 1.0 - 0.2*sin(v(phase, vss))
.ends ring_core

.subckt replica_bias en_vco ib vctrl band0 band1 band2 band3 band4 @RINGBIAS@ vdd vss
rib vdd ib 50k
@RINGBIASTIES@
.ends replica_bias
