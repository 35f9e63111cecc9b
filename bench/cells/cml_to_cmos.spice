* cml_to_cmos duty, trim steps, input load and supply current

.include corner.spice
.include cells.spice
.include stdcells.spice

.param freq=800e6
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* ring outputs, 1.0 V common mode, 0.4 V peak to peak a side
vring_p ring_p 0 sin(1.0 0.2 {freq} 0 0 0) ac 1
vring_n ring_n 0 sin(1.0 -0.2 {freq} 0 0 0) ac 1 180
rring_p ring_p in_p 1k
rring_n ring_n in_n 1k

* trim drivers
vbit0 bit0_b 0 {vdd}
vbit1 bit1_b 0 {vdd}
vbit2 bit2_b 0 {vdd}
vbit3 bit3_b 0 {vdd}
vbit4 bit4_b 0 {vdd}
vbit5 bit5_b 0 {vdd}
xdrive0 bit0_b 0 0 logic logic trim0 sky130_fd_sc_hd__inv_1
xdrive1 bit1_b 0 0 logic logic trim1 sky130_fd_sc_hd__inv_1
xdrive2 bit2_b 0 0 logic logic trim2 sky130_fd_sc_hd__inv_1
xdrive3 bit3_b 0 0 logic logic trim3 sky130_fd_sc_hd__inv_1
xdrive4 bit4_b 0 0 logic logic trim4 sky130_fd_sc_hd__inv_1
xdrive5 bit5_b 0 0 logic logic trim5 sky130_fd_sc_hd__inv_1

xdut in_p in_n trim0 trim1 trim2 trim3 trim4 trim5 out vdd 0 cml_to_cmos

* 200 fF line plus prescaler and detector inputs
cload out 0 210f

.options method=trap

.control
set num_threads=1

op
let supply = v(vdd)
set supply = "$&supply"
let half = supply/2
set half = "$&half"

* small-signal input load at the bias point
ac lin 1 800e6 800e6
let cin_p = imag((v(ring_p)-v(in_p))/1000/v(in_p))/(2*pi*800e6)*1e15
let cin_n = imag((v(ring_n)-v(in_n))/1000/v(in_n))/(2*pi*800e6)*1e15
echo cin_p_ac_ff = $&cin_p
echo cin_n_ac_ff = $&cin_n

* trim codes at 800 MHz in carry pairs, two runs at 600 MHz, then mismatch seeds
set freqs = ( 800e6 800e6 800e6 800e6 800e6 800e6 800e6 800e6 800e6 800e6 800e6 800e6 600e6 600e6 800e6 800e6 800e6 800e6 600e6 600e6 600e6 600e6 )
set codes = ( 0 1 2 3 4 7 8 15 16 31 32 63 0 63 0 0 0 0 0 0 0 0 )
set seeds = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 3 4 1 2 3 4 )
set prev = 0
set prevcode = 0
set delay0 = 0
set lsb_max = 0
set lsb_min = 1000
set last_freq = 0
set last_seed = 0
set duty_mm_min = 100
set duty_mm_max = 0
set delay_mm_min = 1e9
set delay_mm_max = 0

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  set freq = $freqs[$k]
  set code = $codes[$k]
  set seed = $seeds[$k]
  * a new frequency or seed needs the netlist parsed again, a new code does not
  let fresh = ($freq ne $last_freq) or ($seed gt 0) or ($last_seed gt 0)
  if fresh
    alterparam freq = $freq
    alterparam MC_MM_SWITCH = 0
    if $seed > 0
      alterparam MC_MM_SWITCH = 1
      setseed $seed
    end
    reset
  end
  set last_freq = $freq
  set last_seed = $seed

  let level0 = $supply*(1 - ($code - 2*floor($code/2)))
  let level1 = $supply*(1 - (floor($code/2) - 2*floor($code/4)))
  let level2 = $supply*(1 - (floor($code/4) - 2*floor($code/8)))
  let level3 = $supply*(1 - (floor($code/8) - 2*floor($code/16)))
  let level4 = $supply*(1 - (floor($code/16) - 2*floor($code/32)))
  let level5 = $supply*(1 - (floor($code/32) - 2*floor($code/64)))
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  alter vbit4 dc = $&level4
  alter vbit5 dc = $&level5

  let period = 1/$freq
  let step = period/250
  let stop = 18*period
  let start = 10*period
  set step = "$&step"
  set stop = "$&stop"
  set start = "$&start"
  tran $step $stop 0 $step

  * a failed meas keeps an old value, so each one starts from a mark
  let per = 1/$freq
  let rises = vector(4)
  let falls = vector(4)
  foreach n 0 1 2 3
    let edge = 13 + $n
    set edge = "$&edge"
    let rise{$n} = -1
    let fall{$n} = -1
    meas tran rise{$n} when v(out)=$half rise=$edge
    meas tran fall{$n} when v(out)=$half fall=$edge
    let rises[$n] = rise{$n}
    let falls[$n] = fall{$n}
  end
  if (vecmin(rises) lt 0) or (vecmin(falls) lt 0)
    echo edges_missing_case{$k} = 1
    let rises = 0*rises
    let falls = 0*falls
  end
  let rise_delay = rises - per*floor(rises/per)
  let fall_delay = falls - per/2 - per*floor((falls - per/2)/per)
  let high = falls - rises - per*floor((falls - rises)/per)
  let delay = (mean(rise_delay) + mean(fall_delay))/2
  let duty = mean(high)/per*100
  let delay_ps = delay*1e12
  let mhz = $freq/1e6
  set mhz = "$&mhz"

  if $seed > 0
    echo duty_{$mhz}_seed{$seed}_pct = $&duty
    echo delay_{$mhz}_seed{$seed}_ps = $&delay_ps
    if duty < $duty_mm_min
      set duty_mm_min = "$&duty"
    end
    if duty > $duty_mm_max
      set duty_mm_max = "$&duty"
    end
    if $freq = 800e6
      if delay_ps < $delay_mm_min
        set delay_mm_min = "$&delay_ps"
      end
      if delay_ps > $delay_mm_max
        set delay_mm_max = "$&delay_ps"
      end
    end
  else
    if $code = 0
      set delay0 = "$&delay"
      echo delay_{$mhz}_ps = $&delay_ps
      echo duty_{$mhz}_pct = $&duty
    end
  end

  if $freq = 800e6
    if $seed = 0
      if $code = 0
        let current = 1
        meas tran current avg i(vdd) from=$start to=$stop
        let current_ma = -current*1e3
        let power_mw = current_ma*$supply
        echo supply_current_800_ma = $&current_ma
        echo power_800_mw = $&power_mw

        * large-signal input load from the fundamental of the ring current
        let omega = 2*pi*$freq
        let ring_current = (v(ring_p)-v(in_p))/1000
        let i_cos = ring_current*cos(omega*time)
        let i_sin = ring_current*sin(omega*time)
        let v_cos = v(in_p)*cos(omega*time)
        let v_sin = v(in_p)*sin(omega*time)
        let current_cos = 0
        let current_sin = 0
        let voltage_cos = 0
        let voltage_sin = 0
        meas tran current_cos integ i_cos from=$start to=$stop
        meas tran current_sin integ i_sin from=$start to=$stop
        meas tran voltage_cos integ v_cos from=$start to=$stop
        meas tran voltage_sin integ v_sin from=$start to=$stop
        let cin_large = (current_cos*voltage_sin - current_sin*voltage_cos)/(voltage_cos^2 + voltage_sin^2)/omega*1e15
        echo cin_p_large_ff = $&cin_large
      else
        let gap = $code - $prevcode
        if gap = 1
          let lsb = (delay - $prev)*1e12
          echo lsb_{$prevcode}_{$code}_ps = $&lsb
          if lsb > $lsb_max
            set lsb_max = "$&lsb"
          end
          if lsb < $lsb_min
            set lsb_min = "$&lsb"
          end
        end
      end
    end
  end

  if $code = 63
    let full_scale = (delay - $delay0)*1e12
    let full_scale_deg = full_scale*1e-12*$freq*360
    let lsb_mean = full_scale/63
    echo duty_{$mhz}_code63_pct = $&duty
    echo full_scale_{$mhz}_ps = $&full_scale
    echo full_scale_{$mhz}_deg = $&full_scale_deg
    echo lsb_mean_{$mhz}_ps = $&lsb_mean
  end
  set prev = "$&delay"
  set prevcode = $code
end

let lsb_max_deg = $lsb_max*1e-12*800e6*360
echo lsb_max_800_ps = $lsb_max
echo lsb_min_800_ps = $lsb_min
echo lsb_max_800_deg = $&lsb_max_deg
echo duty_mismatch_min_pct = $duty_mm_min
echo duty_mismatch_max_pct = $duty_mm_max
echo delay_800_mismatch_min_ps = $delay_mm_min
echo delay_800_mismatch_max_ps = $delay_mm_max
.endc
.end
