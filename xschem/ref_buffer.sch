v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} -300 -670 0 0 {name=p2 lab=ref_clk}
C {devices/iopin.sym} -300 -640 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -610 0 0 {name=p4 lab=vss}
T {schmitt trigger} -20 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {w: 2.5x nmos, centres thresholds} 40 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=ref_in}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=upper_stack}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M2
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {same as m1} 40 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 lab=upper_stack}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 lab=ref_b}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {same as m4} 40 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l9 lab=ref_b}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l10 lab=ref_in}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l11 lab=lower_stack}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {w: 2x m6 sets upper threshold} 40 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l13 lab=lower_stack}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l14 lab=ref_in}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l16 lab=vss}
T {hysteresis feedback} 280 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -550 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {w: sets lower threshold near 0.69 v} 340 -530 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l17 lab=upper_stack}
C {devices/lab_pin.sym} 280 -550 0 0 {name=l18 lab=ref_b}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -330 0 0 {name=M6
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {w: sets upper threshold near 1.07 v} 340 -310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l22 lab=ref_b}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l23 lab=lower_stack}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l24 lab=vss}
T {output driver} 580 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=M7
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {w: rise under 100 ps into 40 ff} 640 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l26 lab=ref_b}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l27 lab=ref_clk}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=M8
L=0.15
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {w: fall under 100 ps into 40 ff} 640 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l29 lab=ref_clk}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l30 lab=ref_b}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l32 lab=vss}
