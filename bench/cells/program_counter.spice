* program counter with prescaler, divide ratio and re-phase timing

.include corner.spice
.include cells.spice
.include stdcells.spice

.param ndiv=16 swallow={ndiv-12} tin={20n/ndiv}
* ref_clk runs 3 tin/8 slow, so the four starts (two ref cycles apart) meet the input clock
* at phases of 0, 3/4, 3/2 and 9/4 input periods
.param tref={20n+3*tin/8}

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* input clock
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {tin/2-50p} {tin})
rclk clk_src clk 100

xprescaler clk mc pre_out vdut 0 prescaler
xcounter pre_out ref_clk cp_en swallow0 swallow1 swallow2 mc fb_clk vdut 0 program_counter

* pfd flop clock and wire
xpfd fb_clk 0 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfxtp_1
cw_fb_clk fb_clk 0 10f

* reference
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
rref ref_src ref_clk 100

* cp_en launched on ref_clk edges 1, 3, 5 and 7, and cleared 5 ns after the next edge
vrequest request 0 pwl(0 0
+ {2n+tref-5n} 0 {2n+tref-4.9n} {vdd} {2n+2*tref+5n} {vdd} {2n+2*tref+5.1n} 0
+ {2n+3*tref-5n} 0 {2n+3*tref-4.9n} {vdd} {2n+4*tref+5n} {vdd} {2n+4*tref+5.1n} 0
+ {2n+5*tref-5n} 0 {2n+5*tref-4.9n} {vdd} {2n+6*tref+5n} {vdd} {2n+6*tref+5.1n} 0
+ {2n+7*tref-5n} 0 {2n+7*tref-4.9n} {vdd})
vclear clear_n 0 pwl(0 0 1n 0 1.1n {vdd}
+ {2n+2*tref+5n} {vdd} {2n+2*tref+5.1n} 0 {2n+2*tref+7n} 0 {2n+2*tref+7.1n} {vdd}
+ {2n+4*tref+5n} {vdd} {2n+4*tref+5.1n} 0 {2n+4*tref+7n} 0 {2n+4*tref+7.1n} {vdd}
+ {2n+6*tref+5n} {vdd} {2n+6*tref+5.1n} 0 {2n+6*tref+7n} 0 {2n+6*tref+7.1n} {vdd})
xlaunch ref_clk request clear_n 0 0 vdd vdd launch_q sky130_fd_sc_hd__dfrtp_1
xlaunch_inv launch_q 0 0 vdd vdd launch_n sky130_fd_sc_hd__inv_1
xenable launch_n 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_1
cw_cp_en cp_en 0 40f

* swallow bits from kit inverters
vswallow0 swallow0_n 0 {vdd*(1-(swallow-2*floor(swallow/2)))}
vswallow1 swallow1_n 0 {vdd*(1-(floor(swallow/2)-2*floor(swallow/4)))}
vswallow2 swallow2_n 0 {vdd*(1-floor(swallow/4))}
xswallow0 swallow0_n 0 0 vdd vdd swallow0 sky130_fd_sc_hd__inv_1
xswallow1 swallow1_n 0 0 vdd vdd swallow1 sky130_fd_sc_hd__inv_1
xswallow2 swallow2_n 0 0 vdd vdd swallow2 sky130_fd_sc_hd__inv_1

.options method=trap

.control
set num_threads=1

foreach n 16 12
  alterparam ndiv=$n
  reset
  let tin = 20e-9/$n
  set tin = "$&tin"
  let tref = 20e-9 + 3*tin/8
  set tref = "$&tref"
  let step = tin/50
  set step = "$&step"
  let stop = 2e-9 + 9*tref + 3e-9
  set stop = "$&stop"
  tran $step $stop

  let half = v(vdd)[0]/2
  let worst_late = -1
  let worst_early = 1
  let worst_delay = 0
  let worst = 0
  let missing = 0

  * first fb_clk edge after each start, against that ref_clk edge plus n input periods
  foreach start 1 2 3 4
    let edge = 2*$start
    let t_ref = -1
    let t_enable = -1
    let t_fb = -1
    meas tran t_ref when v(ref_clk)=half rise=$&edge
    meas tran t_enable when v(cp_en)=half rise=1 td=$&t_ref
    meas tran t_fb when v(fb_clk)=half rise=1 td=$&t_ref
    if t_ref < 0 | t_enable < 0 | t_fb < 0
      let missing = missing + 1
    else
      let error = t_fb - t_ref - $n*$tin
      let delay = t_enable - t_ref
      let error_ns = error*1e9
      echo rephase_n{$n}_start{$start}_ns = $&error_ns
      if error > worst_late
        let worst_late = error
      end
      if error < worst_early
        let worst_early = error
      end
      if abs(error) > abs(worst)
        let worst = error
      end
      if delay > worst_delay
        let worst_delay = delay
      end
    end
  end
  let late_ns = worst_late*1e9
  let early_ns = worst_early*1e9
  let delay_ns = worst_delay*1e9
  let worst_ns = worst*1e9
  echo rephase_n{$n}_late_ns = $&late_ns
  echo rephase_n{$n}_early_ns = $&early_ns
  echo rephase_n{$n}_worst_ns = $&worst_ns
  echo cp_en_delay_n{$n}_ns = $&delay_ns
  echo rephase_n{$n}_missing = $&missing

  * steady division and power over the last fb_clk period
  let t_first = -1
  let t_second = -1
  meas tran t_first when v(fb_clk)=half rise=1 td=$&t_ref
  meas tran t_second when v(fb_clk)=half rise=2 td=$&t_ref
  let ratio = 0
  if t_first > 0 & t_second > 0
    let ratio = (t_second - t_first)/$tin
  end
  echo divide_n{$n} = $&ratio
  meas tran current avg i(vdut) from=$&t_first to=$&t_second
  let power_uw = -current*v(vdd)[0]*1e6
  echo power_n{$n}_uw = $&power_uw
end
.endc

.end
