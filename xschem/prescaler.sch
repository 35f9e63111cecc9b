v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {first flop, state a, aoi21 input} 0 -120 0 0 0.3 0.3 {}
T {second flop, state b} 0 580 0 0 0.3 0.3 {}
T {output} 0 1080 0 0 0.3 0.3 {}
T {clocked pmos sits next to x1 and x2 so the logic stack cannot share charge into them while clk is high} 0 -80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 50 0 0 {name=p2 lab=mc}
C {devices/opin.sym} -300 100 0 0 {name=p3 lab=pre_out}
C {devices/iopin.sym} -300 150 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {w: three-high stack charges x1 in half cycle} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l6 lab=s1}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 lab=s2}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {w: same stack as the a device} 300 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 0 0 0 {name=l9 lab=mc}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l10 lab=s1}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 lab=s2}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {w: same stack as the a device} 560 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 0 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l14 lab=s2}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 lab=x1}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {w: same stack as the a device} 820 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=x1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {w: minimum, x1 may fall all cycle} 40 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 200 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 280 170 0 1 {name=l22 lab=x1}
C {devices/lab_pin.sym} 280 230 0 1 {name=l23 lab=s3}
C {devices/lab_pin.sym} 280 200 0 1 {name=l24 lab=vss}
T {w: minimum, x1 may fall all cycle} 300 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 200 0 0 {name=l25 lab=mc}
C {devices/lab_pin.sym} 540 170 0 1 {name=l26 lab=s3}
C {devices/lab_pin.sym} 540 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 540 200 0 1 {name=l28 lab=vss}
T {w: minimum, light load on mc} 560 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 20 370 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=y1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vdd}
T {w: precharge only, keeps clk load low} 40 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M9 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 400 0 0 {name=l33 lab=x1}
C {devices/lab_pin.sym} 280 370 0 1 {name=l34 lab=y1}
C {devices/lab_pin.sym} 280 430 0 1 {name=l35 lab=s4}
C {devices/lab_pin.sym} 280 400 0 1 {name=l36 lab=vss}
T {w: y1 discharges before inputs move} 300 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 400 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 540 370 0 1 {name=l38 lab=s4}
C {devices/lab_pin.sym} 540 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 540 400 0 1 {name=l40 lab=vss}
T {w: matches the x1 device} 560 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 400 0 0 {name=l41 lab=y1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 800 430 0 1 {name=l43 lab=a}
C {devices/lab_pin.sym} 800 400 0 1 {name=l44 lab=vdd}
T {w: drives a, three gates} 820 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l46 lab=a}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l47 lab=s5}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l48 lab=vss}
T {w: balances the a pull-up} 1080 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M13 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l49 lab=y1}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l50 lab=s5}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l52 lab=vss}
T {w: balances the a pull-up} 1340 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M14 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l53 lab=ab}
C {devices/lab_pin.sym} 20 670 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l55 lab=s6}
C {devices/lab_pin.sym} 20 700 0 1 {name=l56 lab=vdd}
T {w: two-high stack, no logic here} 40 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M15 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 700 0 0 {name=l57 lab=clk}
C {devices/lab_pin.sym} 280 670 0 1 {name=l58 lab=s6}
C {devices/lab_pin.sym} 280 730 0 1 {name=l59 lab=x2}
C {devices/lab_pin.sym} 280 700 0 1 {name=l60 lab=vdd}
T {w: two-high stack, no logic here} 300 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 700 0 0 {name=l61 lab=ab}
C {devices/lab_pin.sym} 540 670 0 1 {name=l62 lab=x2}
C {devices/lab_pin.sym} 540 730 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 540 700 0 1 {name=l64 lab=vss}
T {w: minimum, slow fall holds b} 560 735 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l65 lab=clk}
C {devices/lab_pin.sym} 20 870 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l67 lab=y2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 lab=vdd}
T {w: precharge only, keeps clk load low} 40 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=M18 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 900 0 0 {name=l69 lab=x2}
C {devices/lab_pin.sym} 280 870 0 1 {name=l70 lab=y2}
C {devices/lab_pin.sym} 280 930 0 1 {name=l71 lab=s7}
C {devices/lab_pin.sym} 280 900 0 1 {name=l72 lab=vss}
T {w: y2 falls before ab rises} 300 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M19 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 900 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 540 870 0 1 {name=l74 lab=s7}
C {devices/lab_pin.sym} 540 930 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 900 0 1 {name=l76 lab=vss}
T {w: matches the x2 device} 560 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 900 0 0 {name=M20 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 900 0 0 {name=l77 lab=y2}
C {devices/lab_pin.sym} 800 870 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 800 930 0 1 {name=l79 lab=b}
C {devices/lab_pin.sym} 800 900 0 1 {name=l80 lab=vdd}
T {w: drives b, two gates} 820 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=M21 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l81 lab=clk}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l82 lab=b}
C {devices/lab_pin.sym} 1060 930 0 1 {name=l83 lab=s8}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l84 lab=vss}
T {w: balances the b pull-up} 1080 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=M22 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l85 lab=y2}
C {devices/lab_pin.sym} 1320 870 0 1 {name=l86 lab=s8}
C {devices/lab_pin.sym} 1320 930 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l88 lab=vss}
T {w: balances the b pull-up} 1340 935 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l89 lab=a}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l91 lab=ab}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 lab=vdd}
T {w: small, a is a dynamic node} 40 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l93 lab=a}
C {devices/lab_pin.sym} 280 1170 0 1 {name=l94 lab=ab}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l96 lab=vss}
T {w: small, a is a dynamic node} 300 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l97 lab=ab}
C {devices/lab_pin.sym} 540 1170 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l99 lab=pre_out}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l100 lab=vdd}
T {w: six flop clocks and wire, 25 ff} 560 1235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l101 lab=ab}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l102 lab=pre_out}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l104 lab=vss}
T {w: six flop clocks and wire, 25 ff} 820 1235 0 0 0.15 0.15 {}
