ref_buffer characterisation
.include corner.spice
.include cells.spice

.option method=trap

vsupply vdd 0 {vdd}

* 50 MHz reference through 50 ohm, pad and wire on the pin
vsource source 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rsource source ref_in 50
cpin ref_in 0 200f

xbuffer ref_in ref_clk vdd 0 ref_buffer

* pfd and counter flip-flops, comparator clock and wire
cload ref_clk 0 40f

.control
set num_threads=1

tran 2p 65n 0 2p
let supply = v(vdd)[0]
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
meas tran delay_rise trig v(ref_in) val=$&half rise=3 targ v(ref_clk) val=$&half rise=3
meas tran delay_fall trig v(ref_in) val=$&half fall=3 targ v(ref_clk) val=$&half fall=3
meas tran edge_rise trig v(ref_clk) val=$&low rise=3 targ v(ref_clk) val=$&high rise=3
meas tran edge_fall trig v(ref_clk) val=$&high fall=3 targ v(ref_clk) val=$&low fall=3
meas tran current_avg avg i(vsupply) from=40n to=60n
let value = delay_rise * 1e12
echo "delay_rise_ps = $&value"
let value = delay_fall * 1e12
echo "delay_fall_ps = $&value"
let value = edge_rise * 1e12
echo "edge_rise_ps = $&value"
let value = edge_fall * 1e12
echo "edge_fall_ps = $&value"
let value = -current_avg * supply * 1e6
echo "power_uw = $&value"
let raised = supply + 0.05
set half = $&half
set supply = $&supply
set raised = $&raised
set delay = $&delay_rise

* rising delay with the buffer supply 50 mV up
alter vsupply $raised
tran 2p 65n 0 2p
meas tran delay_raised trig v(ref_in) val=$half rise=3 targ v(ref_clk) val=$half rise=3
let value = (delay_raised - $delay) * 2e12
echo "delay_supply_ps_per_100mv = $&value"
alter vsupply $supply

* thresholds from a dc sweep each way
dc vsource 0 $supply 1m
meas dc threshold_up find v(ref_in) when v(ref_clk)=$half rise=1
set up = $&threshold_up
dc vsource $supply 0 -1m
meas dc threshold_down find v(ref_in) when v(ref_clk)=$half fall=1
echo "threshold_up_v = $up"
let value = threshold_down
echo "threshold_down_v = $&value"
let value = $up - threshold_down
echo "hysteresis_v = $&value"
.endc
.end
