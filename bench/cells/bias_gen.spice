bias_gen characterisation
.include corner.spice
.include cells.spice

.option method=trap

* supplies
vsupply vdd 0 {vdd}
vload_cp load_cp 0 {vdd}
vload_rep load_rep 0 {vdd}

* enable through a driver impedance
ven enable_source 0 pulse(0 {vdd} 0.5u 100p 100p 10u 20u)
ren enable_source en 1k

xbias en ib_cp ib_rep vmid vlo vhi vdd 0 bias_gen

* consumer diodes, lvt 4/1
xdiode_cp ib_cp ib_cp load_cp load_cp sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_rep ib_rep ib_rep load_rep load_rep sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering pair gate and wire
cgate vmid 0 15f
cw_vlo vlo 0 20f
cw_vhi vhi 0 20f

* filter preset through both of its switches from 2.0 us
vpreset preset 0 pulse(0 {vdd} 2u 100p 100p 5u 10u)
vpreset_b preset_b 0 pulse({vdd} 0 2u 100p 100p 5u 10u)
xgate_n vmid preset filter 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgate_p vmid preset_b filter vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cfilter filter 0 30p
.ic v(filter)=0

.control
set num_threads=1
save all @m.xdiode_cp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdiode_rep.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 3.5u 0 1n

let supply = v(vdd)[0]
let icell = -i(vsupply)
* read the channel current, because trap leaves a slowly decaying error on source currents
let cp_current = @m.xdiode_cp.msky130_fd_pr__pfet_01v8_lvt[id]
let rep_current = @m.xdiode_rep.msky130_fd_pr__pfet_01v8_lvt[id]

* final values before the preset
meas tran cp_final find cp_current at=1.9u
meas tran rep_final find rep_current at=1.9u
meas tran vmid_final find v(vmid) at=1.9u
meas tran vlo_final find v(vlo) at=1.9u
meas tran vhi_final find v(vhi) at=1.9u
let vsg = v(load_cp) - v(ib_cp)
meas tran vsg_cp find vsg at=1.9u
meas tran icell_avg avg icell from=1.5u to=1.9u
meas tran en_rise when v(en)=$&supply/2 rise=1

* settling to 1% after en rises
let window = (time gt en_rise) * (time lt 1.9u)
let out_cp = abs(cp_current - cp_final) gt 0.01 * cp_final
let out_rep = abs(rep_current - rep_final) gt 0.01 * rep_final
let out_mid = abs(v(vmid) - vmid_final) gt 0.01 * vmid_final
let late = window * time * ((out_cp + out_rep + out_mid) gt 0)
let settle = vecmax(late) - en_rise

* preset of 30 pF
meas tran preset_on when v(preset)=$&supply/2 rise=1
meas tran vmid_loaded find v(vmid) at=3.4u
meas tran filter_1us find v(filter) at=3.0u
meas tran preset_1pct when v(filter)=0.99*vmid_loaded rise=1

* steady state with en low
meas tran ioff_cell find icell at=0.4u
meas tran ioff_cp find cp_current at=0.4u
meas tran ioff_rep find rep_current at=0.4u

echo
let value = cp_final * 1e6
echo "ib_cp_ua = $&value"
let value = rep_final * 1e6
echo "ib_rep_ua = $&value"
let value = vsg_cp
echo "vsg_load_v = $&value"
let value = vmid_final
echo "vmid_v = $&value"
let value = vmid_final / supply
echo "vmid_ratio = $&value"
let value = vmid_final - vlo_final
echo "vmid_minus_vlo_v = $&value"
let value = vhi_final - vmid_final
echo "vhi_minus_vmid_v = $&value"
let value = settle * 1e9
echo "settle_ns = $&value"
let value = (preset_1pct - preset_on) * 1e9
echo "preset_1pct_ns = $&value"
let value = (vmid_loaded - filter_1us) * 1e3
echo "preset_error_1us_mv = $&value"
let value = icell_avg * supply * 1e6
echo "power_cell_uw = $&value"
let value = (icell_avg + cp_final + rep_final) * supply * 1e6
echo "power_with_outputs_uw = $&value"
let value = (ioff_cell + ioff_cp + ioff_rep) * 1e9
echo "current_off_na = $&value"
.endc
.end
