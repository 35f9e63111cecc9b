v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter} -400 -400 0 0 0.4 0.4 {}
T {zero: r1 with c1 (c1a to c1m)} 160 -320 0 0 0.3 0.3 {}
T {ripple pole: c2} 160 140 0 0 0.3 0.3 {}
T {preset switch} -360 60 0 0 0.3 0.3 {}
C {devices/iopin.sym} -360 -300 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -360 -260 0 0 {name=p2 lab=vmid}
C {devices/ipin.sym} -360 -220 0 0 {name=p3 lab=lf_preset}
C {devices/iopin.sym} -360 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -360 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=R1 L=24.1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {l: 11.9 kohm at tt, 2 mhz at n = 16} 20 -240 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=C1E model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 200 -10 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -40 0 0 {name=C1F model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -40 0 0 {name=C1G model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l16 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -40 0 0 {name=C1H model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l19 sig_type=std_logic lab=vss}
T {thirteen 2 pf units, 26 pf, zero at 0.4 of crossover} 180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=C2 model=cap_mim_m3_1 W=28.4 L=28.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 210 0 0 {name=l20 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 200 270 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 1 {name=l22 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -220 200 0 0 {name=l23 sig_type=std_logic lab=lf_preset}
C {devices/lab_pin.sym} -180 230 0 1 {name=l24 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -180 200 0 1 {name=l25 sig_type=std_logic lab=vss}
T {w: preset time constant 0.2 us with c1} -260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 230 0 1 {name=l26 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} -60 200 0 0 {name=l27 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -20 170 0 1 {name=l28 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -20 200 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {w: same as the nmos half} -100 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 380 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 410 0 1 {name=l30 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -220 380 0 0 {name=l31 sig_type=std_logic lab=lf_preset}
C {devices/lab_pin.sym} -180 350 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 380 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {w: minimum inverter} -260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -40 380 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 350 0 1 {name=l34 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} -60 380 0 0 {name=l35 sig_type=std_logic lab=lf_preset}
C {devices/lab_pin.sym} -20 410 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 380 0 1 {name=l37 sig_type=std_logic lab=vss}
T {w: minimum inverter} -100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C1I model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l38 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C1J model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l40 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -40 0 0 {name=C1K model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l42 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -40 0 0 {name=C1L model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l44 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=C1M model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l46 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l47 sig_type=std_logic lab=vss}
