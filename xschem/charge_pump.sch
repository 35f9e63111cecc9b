v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge pump} -400 -800 0 0 0.4 0.4 {}
T {bias and enable} -40 -720 0 0 0.3 0.3 {}
T {code inverters} -40 -300 0 0 0.3 0.3 {}
T {up sources} 760 -720 0 0 0.3 0.3 {}
T {steering} 760 -300 0 0 0.3 0.3 {}
T {down sinks} 760 300 0 0 0.3 0.3 {}
T {dummy follower} 1560 -520 0 0 0.3 0.3 {}
T {both currents run into vdum while idle. the follower holds it at vctrl
so the source and sink drains do not move when a pulse steers them} 1560 -600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -360 -640 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -360 -600 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} -360 -560 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -360 -520 0 0 {name=p4 lab=dn_b}
C {devices/ipin.sym} -360 -480 0 0 {name=p5 lab=cp_en}
C {devices/ipin.sym} -360 -440 0 0 {name=p6 lab=icp0}
C {devices/ipin.sym} -360 -400 0 0 {name=p7 lab=icp1}
C {devices/ipin.sym} -360 -380 0 0 {name=p12 lab=icp2}
C {devices/ipin.sym} -360 -370 0 0 {name=p13 lab=icp3}
C {devices/ipin.sym} -360 -365 0 0 {name=p14 lab=icp4}
C {devices/iopin.sym} -360 -360 0 0 {name=p8 lab=ib}
C {devices/iopin.sym} -360 -320 0 0 {name=p9 lab=vctrl}
C {devices/iopin.sym} -360 -280 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -360 -240 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M1 W=30 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {lvt: ib stays high enough for the bias sink} -60 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l6 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {w: parks ib at vdd when off} 140 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=M3 W=30 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l9 sig_type=std_logic lab=nb_copy}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {w: 10 ua into the sink reference} 340 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M31 W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l123 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l125 sig_type=std_logic lab=nb_copy}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {w: steering switch density, so m3 sees the source drain voltage} 540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M4 W=30 L=8 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {l: long for sink output resistance. keep every mirror finger 3 um wide and every
mirror device 9 um or wider, because the kit bins these models on total width} 340 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 sig_type=std_logic lab=cp_en_b}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {w: holds the sinks off when off} 540 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l21 sig_type=std_logic lab=cp_en_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {w: minimum inverter} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 sig_type=std_logic lab=cp_en_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {w: minimum inverter} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l29 sig_type=std_logic lab=icp0_b}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {w: minimum inverter} 140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l33 sig_type=std_logic lab=icp0_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l34 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {w: minimum inverter} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l37 sig_type=std_logic lab=icp1_b}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l38 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {w: minimum inverter} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 sig_type=std_logic lab=icp1_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {w: minimum inverter} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=M12 W=15 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -570 0 1 {name=l45 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l46 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {w: 5 ua base, steps of 1 ua, 3 um fingers of 1 ua like m1} 740 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=M13 W=3 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l49 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l50 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {w: 1 ua for icp0} 940 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=M14 W=6 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l53 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l54 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {w: 2 ua for icp1} 1140 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l57 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l58 sig_type=std_logic lab=icp0_b}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l59 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {w: drain side, drop barely moves icp} 940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l61 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l62 sig_type=std_logic lab=icp1_b}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l63 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {w: drain side, drop barely moves icp} 1140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M22 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l65 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l66 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l67 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {w: 1.25 v compliance at ss_hot} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M23 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l69 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l70 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l71 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {w: matches the output switch} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M24 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l73 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 780 0 0 0 {name=l74 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l75 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 820 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {w: same gate load as the up pair} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M25 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l77 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 980 0 0 0 {name=l78 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l79 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {w: matches the output switch} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l81 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 980 200 0 0 {name=l82 sig_type=std_logic lab=icp0}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l83 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {w: drain side, drop barely moves icp} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l85 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l86 sig_type=std_logic lab=icp1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l87 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {w: drain side, drop barely moves icp} 1140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M17 W=15 L=8 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l89 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 780 400 0 0 {name=l90 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 820 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {w: 5 ua base, steps of 1 ua, 3 um fingers of 1 ua like m4} 740 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M18 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l93 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l94 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {w: 1 ua for icp0} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M19 W=6 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l97 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l98 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {w: 2 ua for icp1} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -400 0 0 {name=M28 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l101 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l102 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {lvt: headroom for a 1.25 v input at 1.71 v} 1540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=M29 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l105 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l106 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {lvt: matches m28} 1740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=M26 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l109 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l110 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {lvt: widest input range of an nmos pair} 1540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -200 0 0 {name=M27 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l113 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l114 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l115 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {w: matches the input device} 1740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M30 W=30 L=8 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l117 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l118 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l120 sig_type=std_logic lab=vss}
T {w: 10 ua tail off the sink bias} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -200 0 0 {name=C1 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l121 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l122 sig_type=std_logic lab=vss}
T {2 pf holds vdum while one side pulses alone} 1940 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=M32 W=12 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l202 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l203 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {w: 4 ua for icp2} 1340 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l205 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l206 sig_type=std_logic lab=icp2_b}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l207 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {w: drain side, drop barely moves icp} 1340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l209 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l210 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l211 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l212 sig_type=std_logic lab=vss}
T {w: drain side, drop barely moves icp} 1340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M35 W=12 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l213 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l214 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {w: 4 ua for icp2} 1340 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l218 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l219 sig_type=std_logic lab=icp2_b}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {w: minimum inverter} 540 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l221 sig_type=std_logic lab=icp2_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l222 sig_type=std_logic lab=icp2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l224 sig_type=std_logic lab=vss}
T {w: minimum inverter} 540 50 0 0 0.2 0.2 {}
T {pmos half of the follower} 2160 -520 0 0 0.3 0.3 {}
T {the nmos pair loses its tail below about 0.6 v at ss, -40 c, and the pmos pair
loses its tail above about 1.1 v. both outputs drive vdum, so one of them always holds it} 2160 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=M38 W=30 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l226 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l227 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {w: 10 ua tail off ib} 2240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=M39 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l229 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l230 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l231 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {w: same as the nmos pair} 2140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -200 0 0 {name=M40 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l233 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l234 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l235 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {w: matches the input device} 2340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -400 0 0 {name=M41 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l237 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l238 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l240 sig_type=std_logic lab=vss}
T {lvt: room under a 0.45 v input} 2140 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -400 0 0 {name=M42 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l241 sig_type=std_logic lab=vdum}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l242 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l244 sig_type=std_logic lab=vss}
T {lvt: matches m41} 2340 -350 0 0 0.2 0.2 {}
T {icp3 branch} 2560 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -600 0 0 {name=M46 W=24 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l302 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l303 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {w: 8 ua for icp3} 2540 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=M47 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l305 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l306 sig_type=std_logic lab=icp3_b}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l307 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {w: wider switch for the larger bits} 2540 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M48 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l309 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l310 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l311 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l312 sig_type=std_logic lab=vss}
T {w: wider switch for the larger bits} 2540 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M49 W=24 L=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 1 {name=l313 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l314 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2620 430 0 1 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 400 0 1 {name=l316 sig_type=std_logic lab=vss}
T {w: 8 ua for icp3} 2540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l318 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l319 sig_type=std_logic lab=icp3_b}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {w: minimum inverter} 2740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l321 sig_type=std_logic lab=icp3_b}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l322 sig_type=std_logic lab=icp3}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l324 sig_type=std_logic lab=vss}
T {w: minimum inverter} 2740 50 0 0 0.2 0.2 {}
T {icp4 branch} 3060 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -600 0 0 {name=M52 W=48 L=4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -630 0 1 {name=l401 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l402 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3120 -570 0 1 {name=l403 sig_type=std_logic lab=pu5}
C {devices/lab_pin.sym} 3120 -600 0 1 {name=l404 sig_type=std_logic lab=vdd}
T {w: 16 ua for icp4} 3040 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -400 0 0 {name=M53 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -430 0 1 {name=l405 sig_type=std_logic lab=pu5}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l406 sig_type=std_logic lab=icp4_b}
C {devices/lab_pin.sym} 3120 -370 0 1 {name=l407 sig_type=std_logic lab=ps}
C {devices/lab_pin.sym} 3120 -400 0 1 {name=l408 sig_type=std_logic lab=vdd}
T {w: wider switch for the larger bits} 3040 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 200 0 0 {name=M54 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l409 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l410 sig_type=std_logic lab=icp4}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l411 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l412 sig_type=std_logic lab=vss}
T {w: wider switch for the larger bits} 3040 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 400 0 0 {name=M55 W=48 L=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l413 sig_type=std_logic lab=nd5}
C {devices/lab_pin.sym} 3080 400 0 0 {name=l414 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3120 430 0 1 {name=l415 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 400 0 1 {name=l416 sig_type=std_logic lab=vss}
T {w: 16 ua for icp4} 3040 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l418 sig_type=std_logic lab=icp4}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l419 sig_type=std_logic lab=icp4_b}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l420 sig_type=std_logic lab=vdd}
T {w: minimum inverter} 3240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l421 sig_type=std_logic lab=icp4_b}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l422 sig_type=std_logic lab=icp4}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l423 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l424 sig_type=std_logic lab=vss}
T {w: minimum inverter} 3240 50 0 0 0.2 0.2 {}
