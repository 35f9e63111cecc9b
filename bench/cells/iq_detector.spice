iq_detector characterisation
.include corner.spice
.include cells.spice
.include stdcells.spice

.param freq=800e6
.param lsb16=6.4

vbench vbench 0 {vdd}
vdut vdut 0 {vdd}

* quadrature sources, phase error in degrees on node phase
vphase phase 0 pwl(0 0.2 112n 0.2 113n -0.2 272n -0.2 273n 0.2 352n 0.2 353n {0.2+lsb16} 1u {0.2+lsb16})
bi src_i 0 v = {vdd}/2*(1+tanh(16*sin(2*pi*freq*time)))
bq src_q 0 v = {vdd}/2*(1+tanh(16*sin(2*pi*freq*time - (90+v(phase))*pi/180)))
ri src_i drive_i 100
rq src_q drive_q 100
xpi drive_i 0 0 vbench vbench clk_i sky130_fd_sc_hd__inv_4
xpq drive_q 0 0 vbench vbench clk_q sky130_fd_sc_hd__inv_4

* reference clock, rising at 10 ns + k * 20 ns
vref src_ref 0 pulse({vdd} 0 10n 80p 80p 9.92n 20n)
rref src_ref drive_ref 100
xref drive_ref 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2

* chop level, changed 2 ns after a reference edge
vchop src_chop 0 pwl(0 {vdd} 192n {vdd} 192.1n 0 532n 0 532.1n {vdd})
xchop src_chop 0 0 vbench vbench iq_chop sky130_fd_sc_hd__inv_1

xdut clk_i clk_q iq_chop ref_clk iq_late vdut 0 iq_detector
cflop iq_late 0 5f

.ic v(xdut.sum_p)=0.85 v(xdut.sum_n)=0.85 v(xdut.avg_p)=0.85 v(xdut.avg_n)=0.85

.control
set num_threads=1
option method=trap

* 800 MHz: thresholds, phase step, chop step
* keep the 10 ps step, because 20 ps moves the thresholds by 0.1 deg
tran 2p 720n 0 10p
let diff = v(xdut.avg_p) - v(xdut.avg_n)
let half = v(vbench)[0] / 2
let edges = vector(36) * 20n + 10n

* decisions are read 1.5 ns after each edge, before the chop and phase changes at 2 ns
let sample = vector(36)
let late = vector(36)
let k = 0
while k lt 36
  let tk = edges[k]
  let sample[k] = 1e3
  let late[k] = -1
  let before = tk - 100p
  let dk = -1e3
  meas tran dk find diff at=$&before
  if dk gt -1e2
    let sample[k] = dk
  end
  let after = tk + 1.5n
  let lk = -1e3
  meas tran lk find v(iq_late) at=$&after
  if lk gt -1e2
    let late[k] = lk
  end
  let k = k + 1
end

* samples: 5 (c0 +0.2), 9 (c0 -0.2), 13 (c1 -0.2), 17 (c1 +0.2)
let slope0 = (sample[5] - sample[9]) / 0.4
let slope1 = (sample[17] - sample[13]) / 0.4
let th0 = 0.2 - sample[5] / slope0
let th1 = 0.2 - sample[17] / slope1
let chopped = (th0 + th1) / 2
echo "threshold_chop0_800_deg = $&th0"
echo "threshold_chop1_800_deg = $&th1"
echo "offset_chopped_800_deg = $&chopped"
let mvdeg = abs(slope0) * 1e3
echo "gain_800_mv_per_deg = $&mvdeg"
let late_c0_plus = late[5] gt half
let late_c0_minus = late[9] gt half
let late_c1_minus = late[13] gt half
let late_c1_plus = late[17] gt half
echo "late_at_plus_0p2_chop0 = $&late_c0_plus"
echo "late_at_minus_0p2_chop0 = $&late_c0_minus"
echo "late_at_minus_0p2_chop1 = $&late_c1_minus"
echo "late_at_plus_0p2_chop1 = $&late_c1_plus"
let resolve = late_c0_plus & late_c1_plus & (late_c0_minus eq 0) & (late_c1_minus eq 0)
echo "resolves_0p2_deg_800 = $&resolve"

* settling to 0.05 deg of the value nine edges after each step
let tolerance = abs(slope0) * 0.05
let settle_phase = 1
let k = 26
while k gt 17
  if abs(sample[k] - sample[26]) gt tolerance
    if settle_phase eq 1
      let settle_phase = k - 16
    end
  end
  let k = k - 1
end
let settle_chop = 1
let k = 35
while k gt 26
  if abs(sample[k] - sample[35]) gt tolerance
    if settle_chop eq 1
      let settle_chop = k - 25
    end
  end
  let k = k - 1
end
let phase_ns = settle_phase * 20 - 2
let chop_ns = settle_chop * 20 - 2
echo "settle_phase_step_cycles = $&settle_phase"
echo "settle_phase_step_ns = $&phase_ns"
echo "settle_chop_step_cycles = $&settle_chop"
echo "settle_chop_step_ns = $&chop_ns"
let held = (late[25] gt half) & (late[34] gt half)
echo "late_after_steps = $&held"

meas tran ripple_pp pp diff from=340n to=349.9n
let ripple_deg = ripple_pp / abs(slope0)
echo "ripple_800_deg_pp = $&ripple_deg"
meas tran idut avg i(vdut) from=30n to=350n
let power_uw = -idut * 2 * half * 1e6
echo "power_800_uw = $&power_uw"
let low = 0.2 * half
let high = 1.8 * half
meas tran edge_i trig v(clk_i) val=$&low td=300n rise=1 targ v(clk_i) val=$&high td=300n rise=1
let edge_ps = edge_i * 1e12
echo "clk_i_rise_ps = $&edge_ps"

* 600 MHz: thresholds only
alterparam freq=600e6
reset
tran 2p 352n 0 10p
let diff = v(xdut.avg_p) - v(xdut.avg_n)
let sample6 = vector(4)
let at6 = vector(4)
let at6[0] = 110n
let at6[1] = 190n
let at6[2] = 270n
let at6[3] = 350n
let k = 0
while k lt 4
  let tk = at6[k]
  let sample6[k] = 1e3
  let before = tk - 100p
  let dk = -1e3
  meas tran dk find diff at=$&before
  if dk gt -1e2
    let sample6[k] = dk
  end
  let k = k + 1
end
let slope0 = (sample6[0] - sample6[1]) / 0.4
let slope1 = (sample6[3] - sample6[2]) / 0.4
let th0 = 0.2 - sample6[0] / slope0
let th1 = 0.2 - sample6[3] / slope1
let chopped = (th0 + th1) / 2
echo "threshold_chop0_600_deg = $&th0"
echo "threshold_chop1_600_deg = $&th1"
echo "offset_chopped_600_deg = $&chopped"
.endc
.end
