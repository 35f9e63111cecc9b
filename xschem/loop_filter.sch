v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter} -400 -400 0 0 0.4 0.4 {}
T {zero: r1 with c1 (c1a to c1n)} 160 -320 0 0 0.3 0.3 {}
T {ripple pole: c2} 160 140 0 0 0.3 0.3 {}
T {presets} -360 60 0 0 0.3 0.3 {}
T {each preset closes a switch on vctrl and one on mid, so c1 settles in a few
reference cycles instead of through r1. at most one preset may be high} -360 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -300 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -360 -260 0 0 {name=p2 lab=vmid}
C {devices/iopin.sym} -360 -220 0 0 {name=p3 lab=vlo}
C {devices/iopin.sym} -360 -180 0 0 {name=p4 lab=vhi}
C {devices/ipin.sym} -360 -140 0 0 {name=p5 lab=lf_preset}
C {devices/ipin.sym} -360 -100 0 0 {name=p6 lab=lf_preset_lo}
C {devices/ipin.sym} -360 -60 0 0 {name=p7 lab=lf_preset_hi}
C {devices/iopin.sym} -360 -20 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -360 20 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=R1 L=22.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {l: 11.2 kohm at tt, 2 mhz at n = 16 and icp 3} 20 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1A model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C1B model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l6 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=C1C model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l8 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C1D model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C1E model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C1F model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C1G model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l16 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=C1H model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l19 sig_type=std_logic lab=vss}
T {fourteen 2 pf units, 27.9 pf, zero at 0.4 of crossover} 220 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -40 0 0 {name=C1I model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l20 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -40 0 0 {name=C1J model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l22 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -40 0 0 {name=C1K model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l24 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -40 0 0 {name=C1L model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l26 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -40 0 0 {name=C1M model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l28 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -40 0 0 {name=C1N model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l30 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=C2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 210 0 0 {name=l32 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 200 270 0 0 {name=l33 sig_type=std_logic lab=vss}
T {w, l: 1.74 pf} 220 200 0 0 0.2 0.2 {}
T {lf_preset to vmid} -1060 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 240 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 210 0 1 {name=l34 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -1020 240 0 0 {name=l35 sig_type=std_logic lab=lf_preset}
C {devices/lab_pin.sym} -980 270 0 1 {name=l36 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -980 240 0 1 {name=l37 sig_type=std_logic lab=vss}
T {w: settles within 8 reference cycles off the divider} -1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -840 240 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 210 0 1 {name=l38 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -860 240 0 0 {name=l39 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -820 270 0 1 {name=l40 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -820 240 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {w: twice the nmos, even on-resistance} -900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 420 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 390 0 1 {name=l42 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -1020 420 0 0 {name=l43 sig_type=std_logic lab=lf_preset}
C {devices/lab_pin.sym} -980 450 0 1 {name=l44 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -980 420 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -840 420 0 0 {name=M4 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 390 0 1 {name=l46 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -860 420 0 0 {name=l47 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -820 450 0 1 {name=l48 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -820 420 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1000 620 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 590 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1020 620 0 0 {name=l51 sig_type=std_logic lab=lf_preset}
C {devices/lab_pin.sym} -980 650 0 1 {name=l52 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -980 620 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {w: minimum inverter} -1060 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -840 620 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -820 590 0 1 {name=l54 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -860 620 0 0 {name=l55 sig_type=std_logic lab=lf_preset}
C {devices/lab_pin.sym} -820 650 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -820 620 0 1 {name=l57 sig_type=std_logic lab=vss}
T {w: minimum inverter} -900 670 0 0 0.2 0.2 {}
T {lf_preset_lo to vlo} -560 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 240 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 210 0 1 {name=l58 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -520 240 0 0 {name=l59 sig_type=std_logic lab=lf_preset_lo}
C {devices/lab_pin.sym} -480 270 0 1 {name=l60 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} -480 240 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -340 240 0 0 {name=M8 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 210 0 1 {name=l62 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} -360 240 0 0 {name=l63 sig_type=std_logic lab=preset_lo_b}
C {devices/lab_pin.sym} -320 270 0 1 {name=l64 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -320 240 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 420 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 390 0 1 {name=l66 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -520 420 0 0 {name=l67 sig_type=std_logic lab=lf_preset_lo}
C {devices/lab_pin.sym} -480 450 0 1 {name=l68 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} -480 420 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -340 420 0 0 {name=M10 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 390 0 1 {name=l70 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} -360 420 0 0 {name=l71 sig_type=std_logic lab=preset_lo_b}
C {devices/lab_pin.sym} -320 450 0 1 {name=l72 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -320 420 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 620 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 590 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -520 620 0 0 {name=l75 sig_type=std_logic lab=lf_preset_lo}
C {devices/lab_pin.sym} -480 650 0 1 {name=l76 sig_type=std_logic lab=preset_lo_b}
C {devices/lab_pin.sym} -480 620 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -340 620 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 590 0 1 {name=l78 sig_type=std_logic lab=preset_lo_b}
C {devices/lab_pin.sym} -360 620 0 0 {name=l79 sig_type=std_logic lab=lf_preset_lo}
C {devices/lab_pin.sym} -320 650 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 620 0 1 {name=l81 sig_type=std_logic lab=vss}
T {lf_preset_hi to vhi} -60 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l82 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -20 240 0 0 {name=l83 sig_type=std_logic lab=lf_preset_hi}
C {devices/lab_pin.sym} 20 270 0 1 {name=l84 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 20 240 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 240 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 210 0 1 {name=l86 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 140 240 0 0 {name=l87 sig_type=std_logic lab=preset_hi_b}
C {devices/lab_pin.sym} 180 270 0 1 {name=l88 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 180 240 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l90 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 420 0 0 {name=l91 sig_type=std_logic lab=lf_preset_hi}
C {devices/lab_pin.sym} 20 450 0 1 {name=l92 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 20 420 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 420 0 0 {name=M16 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 390 0 1 {name=l94 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 140 420 0 0 {name=l95 sig_type=std_logic lab=preset_hi_b}
C {devices/lab_pin.sym} 180 450 0 1 {name=l96 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 180 420 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 620 0 0 {name=l99 sig_type=std_logic lab=lf_preset_hi}
C {devices/lab_pin.sym} 20 650 0 1 {name=l100 sig_type=std_logic lab=preset_hi_b}
C {devices/lab_pin.sym} 20 620 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 620 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 590 0 1 {name=l102 sig_type=std_logic lab=preset_hi_b}
C {devices/lab_pin.sym} 140 620 0 0 {name=l103 sig_type=std_logic lab=lf_preset_hi}
C {devices/lab_pin.sym} 180 650 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 620 0 1 {name=l105 sig_type=std_logic lab=vss}
