* prescaler top toggle frequency per modulus

.include corner.spice
.include cells.spice

.param tper=1.25n
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
rclk clk_src clk 100
vmc mc 0 0
xdut clk mc pre_out vdd 0 prescaler

* six counter flop clocks and their wire
cload pre_out 0 25f

.options method=trap

.control
set num_threads=1

* clock load and power at 800 MHz with divide by 3
op
let supply = v(vdd)
set supply = "$&supply"
let half = supply/2
set half = "$&half"

alter vmc dc=$supply
tran 25p 30n
* charge moved into and out of clk over six cycles, a full swing each way
let clk_current = abs(i(vclk))
meas tran clk_charge integ clk_current from=15n to=22.5n
let clk_load_ff = clk_charge/(12*$supply)*1e15
meas tran current avg i(vdd) from=15n to=30n
let power_uw = -current*$supply*1e6
echo clk_load_ff = $&clk_load_ff
echo prescaler_power_800mhz_uw = $&power_uw

* sweep up until the ratio breaks
set freqs = ( 0.4 0.8 1.0 1.2 1.3 1.4 1.6 1.8 2.0 2.2 2.5 2.8 3.2 3.6 4.0 4.5 5.0 )
foreach modulus 2 3
  set top = 0
  set broken = 0
  foreach ghz $freqs
    if $broken = 0
      let period = 1e-9/$ghz
      set period = "$&period"
      let step = period/50
      set step = "$&step"
      let stop = period*40
      set stop = "$&stop"
      let start = period*10
      set start = "$&start"
      alterparam tper=$period
      reset
      if $modulus = 3
        alter vmc dc=$supply
      else
        alter vmc dc=0
      end
      tran $step $stop
      let span = -1
      let swing = -1
      meas tran span trig v(pre_out) val=$half rise=4 targ v(pre_out) val=$half rise=10
      meas tran swing pp v(pre_out) from=$start to=$stop
      let ratio = span/(6*$period)
      if abs(ratio - $modulus) < 0.02 & swing > 0.8*$supply
        set top = $ghz
      else
        set broken = 1
      end
    end
  end
  echo f_max_div{$modulus}_ghz = $top
end
.endc

.end
