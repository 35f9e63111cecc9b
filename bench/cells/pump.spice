pfd, charge_pump and loop_filter characterisation
.include corner.spice
.include stdcells.spice
.include cells.spice
* trap stalls on a detector edge at the default trtol, so it is tightened
.option method=trap trtol=1

.param vmid_level={0.472*vdd}
.param vlo_level={vmid_level - 0.1}
.param vhi_level={vmid_level + 0.1}

vsup vdd 0 {vdd}
vsup_pump vdd_pump 0 {vdd}
vmid vmid 0 {vmid_level}
vlo vlo 0 {vlo_level}
vhi vhi 0 {vhi_level}

* static controls
vcp_en cp_en 0 {vdd}
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 {vdd}
vicp3 icp3 0 0
vicp4 icp4 0 0
vpreset lf_preset 0 0
vpreset_lo lf_preset_lo 0 0
vpreset_hi lf_preset_hi 0 0

* pump held at a fixed vctrl, inputs set by the control script
vup up_s 0 0
vup_b up_b_s 0 {vdd}
vdn dn_s 0 0
vdn_b dn_b_s 0 {vdd}
iib_s ib_s 0 10u
xcp_s up_s up_b_s dn_s dn_b_s cp_en icp0 icp1 icp2 icp3 icp4 ib_s vctrl_s vdd 0 charge_pump
xlf_s vctrl_s vmid vlo vhi lf_preset lf_preset_lo lf_preset_hi vdd 0 loop_filter
vhold_s vctrl_s 0 0.85

* detector and pump driven by clocks, vctrl held
* feedback offsets by cycle (ps): 0 0 -200 -50 -20 -10 -5 0 5 10 20 50 200 0
vref ref_src 0 pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
rref ref_src ref_clk 200
vfb fb_src 0 pwl(0 0 5.000n 0 5.080n {vdd} 15.000n {vdd} 15.080n 0 25.000n 0 25.080n {vdd} 35.000n {vdd}
+ 35.080n 0 44.800n 0 44.880n {vdd} 54.800n {vdd} 54.880n 0 64.950n 0 65.030n {vdd} 74.950n {vdd} 75.030n 0
+ 84.980n 0 85.060n {vdd} 94.980n {vdd} 95.060n 0 104.990n 0 105.070n {vdd} 114.990n {vdd} 115.070n 0
+ 124.995n 0 125.075n {vdd} 134.995n {vdd} 135.075n 0 145.000n 0 145.080n {vdd} 155.000n {vdd} 155.080n 0
+ 165.005n 0 165.085n {vdd} 175.005n {vdd} 175.085n 0 185.010n 0 185.090n {vdd} 195.010n {vdd} 195.090n 0
+ 205.020n 0 205.100n {vdd} 215.020n {vdd} 215.100n 0 225.050n 0 225.130n {vdd} 235.050n {vdd} 235.130n 0
+ 245.200n 0 245.280n {vdd} 255.200n {vdd} 255.280n 0 265.000n 0 265.080n {vdd} 275.000n {vdd} 275.080n 0)
rfb fb_src fb_clk 200
iib ib 0 10u
xpfd ref_clk fb_clk cp_en up up_b dn dn_b vdd_pump 0 pfd
xcp up up_b dn dn_b cp_en icp0 icp1 icp2 icp3 icp4 ib vctrl vdd_pump 0 charge_pump
xlf vctrl vmid vlo vhi lf_preset lf_preset_lo lf_preset_hi vdd_pump 0 loop_filter
cw_up up 0 5f
cw_up_b up_b 0 5f
cw_dn dn 0 5f
cw_dn_b dn_b 0 5f
vhold vctrl 0 0.85

* filter admittance
vac vctrl_ac 0 dc 0.85 ac 1
xlf_ac vctrl_ac vmid vlo vhi 0 0 0 vdd 0 loop_filter

.control
set num_threads=1
op
let level = v(vdd)
set vhi = $&level
let level = v(vmid) + 0.01
set preset_level = $&level
let level = v(vdd) - v(ib_s)
echo "ib_vsg_v = $&level"

* icp, match and window, every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code / 16)
  let bit3 = floor(($code - 16 * bit4) / 8)
  let bit2 = floor(($code - 16 * bit4 - 8 * bit3) / 4)
  let bit1 = floor(($code - 16 * bit4 - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $code - 16 * bit4 - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level = bit4 * $vhi
  alter vicp4 dc = $&level
  let level = bit3 * $vhi
  alter vicp3 dc = $&level
  let level = bit2 * $vhi
  alter vicp2 dc = $&level
  let level = bit1 * $vhi
  alter vicp1 dc = $&level
  let level = bit0 * $vhi
  alter vicp0 dc = $&level

  alter vup dc = $vhi
  alter vup_b dc = 0
  alter vdn dc = 0
  alter vdn_b dc = $vhi
  dc vhold_s 0.45 1.25 0.05
  let current = 1e6 * i(vhold_s)
  let drift = 100 * vecmax(abs(current / current[8] - 1))
  set drift = $&drift
  let level = current[8]
  set up_mid = $&level
  let level = current[3]
  set up_low = $&level
  let level = current[13]
  set up_high = $&level

  alter vup dc = 0
  alter vup_b dc = $vhi
  alter vdn dc = $vhi
  alter vdn_b dc = 0
  dc vhold_s 0.45 1.25 0.05
  let current = -1e6 * i(vhold_s)
  let drift = max($drift, 100 * vecmax(abs(current / current[8] - 1)))
  let level = current[8]
  set dn_mid = $&level
  echo "icp_up_ua_code$code = $up_mid"
  echo "icp_dn_ua_code$code = $dn_mid"
  let match = 200 * ($up_low - current[3]) / ($up_low + current[3])
  echo "match_pct_code{$code}_vctrl0.6 = $&match"
  let match = 200 * ($up_mid - current[8]) / ($up_mid + current[8])
  echo "match_pct_code{$code}_vctrl0.85 = $&match"
  let match = 200 * ($up_high - current[13]) / ($up_high + current[13])
  echo "match_pct_code{$code}_vctrl1.1 = $&match"
  echo "window_drift_pct_code$code = $&drift"
  if $code = 19
    let icp = 0.5e-6 * ($up_mid + $dn_mid)
    set icp = $&icp
  end

  * dummy node against vctrl with the pump idle
  alter vup dc = 0
  alter vup_b dc = $vhi
  alter vdn dc = 0
  alter vdn_b dc = $vhi
  dc vhold_s 0.45 1.25 0.05
  let lag = 1e3 * (v(xcp_s.vdum) - v(vctrl_s))
  let value = lag[0]
  echo "follower_mv_code{$code}_vctrl0.45 = $&value"
  let value = lag[8]
  echo "follower_mv_code{$code}_vctrl0.85 = $&value"
  let value = lag[16]
  echo "follower_mv_code{$code}_vctrl1.25 = $&value"
  let worst = vecmax(abs(lag))
  echo "follower_worst_mv_code$code = $&worst"
end

* code 19 from here on
alter vicp4 dc = $vhi
alter vicp3 dc = 0
alter vicp2 dc = 0
alter vicp1 dc = $vhi
alter vicp0 dc = $vhi

* idle leakage and disabled pump, code 19
alter vup dc = 0
alter vup_b dc = $vhi
alter vdn dc = 0
alter vdn_b dc = $vhi
dc vhold_s 0.6 1.1 0.25
let leak = 1e9 * vecmax(abs(i(vhold_s)))
echo "idle_leak_na = $&leak"
alter vup dc = $vhi
alter vup_b dc = 0
alter vcp_en dc = 0
alter vhold_s dc = 0.85
op
let current = 1e9 * i(vhold_s)
echo "disabled_up_na = $&current"
alter vup dc = 0
alter vup_b dc = $vhi
alter vdn dc = $vhi
alter vdn_b dc = 0
op
let current = 1e9 * i(vhold_s)
echo "disabled_dn_na = $&current"
alter vdn dc = 0
alter vdn_b dc = $vhi
alter vcp_en dc = $vhi

* preset switch
alter vpreset dc = $vhi
alter vhold_s dc = $preset_level
op
let ron = -0.01 / i(vhold_s) / 1e3
echo "preset_ron_kohm = $&ron"
alter vpreset dc = 0

* filter values
ac lin 1 1k 1k
let c_total = imag(-i(vac)) / (2 * pi * 1e3)
set c_total = $&c_total
ac lin 1 100meg 100meg
let c2 = imag(-i(vac)) / (2 * pi * 1e8)
let r_k = 1e-3 / real(-i(vac))
let c1_p = ($c_total - c2) * 1e12
let c2_p = c2 * 1e12
echo "lf_r_kohm = $&r_k"
echo "lf_c1_pf = $&c1_p"
echo "lf_c2_pf = $&c2_p"

* net charge per cycle against feedback offset
foreach lv 0.45 0.85 1.25
  alter vhold dc = $lv
  tran 10p 285n 0 50p
  let stop = vecmax(time)
  if stop < 284n
    echo "error: transient stopped at $&stop"
  end
  let charge = vector(14)
  let offsets = vector(14)
  let offsets[2] = -200
  let offsets[3] = -50
  let offsets[4] = -20
  let offsets[5] = -10
  let offsets[6] = -5
  let offsets[7] = 0
  let offsets[8] = 5
  let offsets[9] = 10
  let offsets[10] = 20
  let offsets[11] = 50
  let offsets[12] = 200
  let cycle = 1
  while cycle < 14
    let from = 20n * cycle
    let to = from + 20n
    meas tran window integ i(vhold) from=$&from to=$&to
    let charge[cycle] = window * 1e15
    let cycle = cycle + 1
  end
  let q0 = (charge[1] + charge[7] + charge[13]) / 3
  echo "charge_at_zero_fc_vctrl$lv = $&q0"

  * least squares over -50 to 50 ps for the offset, and over -20 to 20 ps for the gain
  let wide = vector(5)
  let near = vector(5)
  let wide = 0 * wide
  let near = 0 * near
  let cycle = 3
  while cycle < 12
    let x = offsets[cycle]
    let y = charge[cycle]
    let wide[0] = wide[0] + 1
    let wide[1] = wide[1] + x
    let wide[2] = wide[2] + y
    let wide[3] = wide[3] + x * x
    let wide[4] = wide[4] + x * y
    if abs(x) < 21
      let near[0] = near[0] + 1
      let near[1] = near[1] + x
      let near[2] = near[2] + y
      let near[3] = near[3] + x * x
      let near[4] = near[4] + x * y
    end
    let cycle = cycle + 1
  end
  let slope = (wide[0] * wide[4] - wide[1] * wide[2]) / (wide[0] * wide[3] - wide[1] * wide[1])
  let intercept = (wide[2] - slope * wide[1]) / wide[0]
  let offset = -intercept / slope
  echo "offset_ps_vctrl$lv = $&offset"
  let slope = (near[0] * near[4] - near[1] * near[2]) / (near[0] * near[3] - near[1] * near[1])
  let gain = slope * 1e-3 / $icp
  echo "deadzone_gain_20ps_vctrl$lv = $&gain"
  let gain = (charge[12] - charge[2]) / 400 * 1e-3 / $icp
  echo "deadzone_gain_200ps_vctrl$lv = $&gain"
end

* reset pulse and power, last run
let width = -1
let half = $vhi / 2
meas tran width trig v(xpfd.rst_b) val=$&half fall=1 td=140n targ v(xpfd.rst_b) val=$&half rise=1 td=140n
let width_ps = width * 1e12
echo "reset_width_ps = $&width_ps"
meas tran supply avg i(vsup_pump) from=20n to=280n
let power_uw = -supply * $vhi * 1e6
echo "power_uw_code19 = $&power_uw"
.endc
.end
