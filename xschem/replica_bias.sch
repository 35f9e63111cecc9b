v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and enable} 80 -120 0 0 0.4 0.4 {}
T {references and half stage} 80 180 0 0 0.4 0.4 {}
T {band switches, a quarter of one ring side} 80 500 0 0 0.4 0.4 {}
T {rail loop and swing loop} 80 1080 0 0 0.4 0.4 {}
T {the half stage sits in the switched state of a ring stage, so rep_rail - rep_out is the static swing} 80 160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=en_vco}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=band3}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=band4}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=vtail}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=vsteer}
C {devices/opin.sym} -300 400 0 0 {name=p11 lab=vhead}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=vmid}
C {devices/iopin.sym} -300 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -300 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M1
W=4
L=1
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
T {w/l: ib node above 0.4 v at ss_hot} 60 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
W=4
L=1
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
T {w: one to one copy of ib} 260 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3
W=1
L=0.15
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
T {enable switch, small drop} 460 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l11 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M4
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: half of each ota tail} 660 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M5
W=0.42
L=0.15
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
T {min size, off clamp} 860 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6
W=0.84
L=0.15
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
T {min size, static level} 1060 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l21 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=en_vco}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M7
W=0.42
L=0.15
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
T {min size, static level} 1260 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l25 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=en_vco}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M8
W=0.42
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {l: steered current a tenth of latch} 1460 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l29 sig_type=std_logic lab=vsteer}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l30 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M9
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w: unit of the steering tails} 1660 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l33 sig_type=std_logic lab=vsteer}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l34 sig_type=std_logic lab=vsteer}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M10
W=0.42
L=0.15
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
T {min size, off clamp} 1860 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l37 sig_type=std_logic lab=vsteer}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l38 sig_type=std_logic lab=en_vco}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M11
W=0.42
L=0.15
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
T {min size, off clamp} 2060 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l41 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l42 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M12
W=0.42
L=0.15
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
T {min size, off clamp} 2260 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l45 sig_type=std_logic lab=vhead}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l46 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 300 0 0 {name=R1
L=8.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l49 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 100 330 0 0 {name=l50 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 80 300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 300 0 0 {name=R2
L=8.75
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=l52 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 200 330 0 0 {name=l53 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 180 300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 300 0 0 {name=R3
L=14
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l55 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 300 330 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 300 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M13
W=2
L=0.15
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
T {w: drop under 10 mv at 10 ua} 460 220 0 0 0.2 0.2 {}
T {the divider is switched at its top, so both references fall to ground and the rail ota stays off} 60 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 330 0 1 {name=l58 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 480 300 0 0 {name=l59 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 520 270 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 300 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 300 0 0 {name=M14
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
T {w: ring follower over eight} 660 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 270 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l63 sig_type=std_logic lab=vhead}
C {devices/lab_pin.sym} 720 330 0 1 {name=l64 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 720 300 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 300 0 0 {name=R4
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l66 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 900 330 0 0 {name=l67 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 880 300 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M15
W=2
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of a ring pair device} 1060 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l69 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l70 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l71 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=M16
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of the ring tail} 1260 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l73 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l74 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=M17
W=2
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of a latch device} 1460 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l77 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l78 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l79 sig_type=std_logic lab=rep_latch}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=M18
W=7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of the latch sink} 1660 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l81 sig_type=std_logic lab=rep_latch}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l82 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 300 0 0 {name=M19
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of a steering device} 1860 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l85 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l86 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l87 sig_type=std_logic lab=rep_deg_c}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 300 0 0 {name=M20
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of a steering device} 2060 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l89 sig_type=std_logic lab=rep_latch}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l90 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l91 sig_type=std_logic lab=rep_deg_m}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 300 0 0 {name=R5
L=4.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 270 0 0 {name=l93 sig_type=std_logic lab=rep_steer}
C {devices/lab_pin.sym} 2300 330 0 0 {name=l94 sig_type=std_logic lab=rep_deg_c}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 300 0 0 {name=R6
L=4.4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l96 sig_type=std_logic lab=rep_steer}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l97 sig_type=std_logic lab=rep_deg_m}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 300 0 0 {name=M21
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of a steering tail} 2560 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l99 sig_type=std_logic lab=rep_steer}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l100 sig_type=std_logic lab=vsteer}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MS0P
W=0.42
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring lsb switch} 60 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 570 0 1 {name=l103 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 80 600 0 0 {name=l104 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 120 630 0 1 {name=l105 sig_type=std_logic lab=rep_lsb}
C {devices/lab_pin.sym} 120 600 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=MS0Q
W=0.42
L=1.4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring lsb switch} 260 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 630 0 1 {name=l107 sig_type=std_logic lab=rep_lsb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l108 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 320 570 0 1 {name=l109 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 320 600 0 1 {name=l110 sig_type=std_logic lab=rep_rail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MS1P
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring bit 1 switch} 460 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 570 0 1 {name=l111 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 480 600 0 0 {name=l112 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 520 630 0 1 {name=l113 sig_type=std_logic lab=rep_bit1}
C {devices/lab_pin.sym} 520 600 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=MS1Q
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring bit 1 switch} 660 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 630 0 1 {name=l115 sig_type=std_logic lab=rep_bit1}
C {devices/lab_pin.sym} 680 600 0 0 {name=l116 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l117 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 720 600 0 1 {name=l118 sig_type=std_logic lab=rep_rail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MS2P
W=0.42
L=1.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring bit 2} 860 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 1 {name=l119 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 880 600 0 0 {name=l120 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 920 630 0 1 {name=l121 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 920 600 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=MS2Q
W=0.42
L=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring bit 2} 1060 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l123 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l124 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l125 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l126 sig_type=std_logic lab=rep_rail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=MS3P
W=0.42
L=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring bit 3} 1260 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l127 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l128 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l129 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MS3Q
W=0.42
L=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w/l: quarter of ring bit 3} 1460 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l131 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l132 sig_type=std_logic lab=band3_n}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l133 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l134 sig_type=std_logic lab=rep_rail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 600 0 0 {name=MS4P
W=0.55
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of ring msb} 1660 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l135 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l136 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l137 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 600 0 0 {name=MS4Q
W=0.55
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {w: quarter of ring msb} 1860 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l139 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l140 sig_type=std_logic lab=band4_n}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l141 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l142 sig_type=std_logic lab=rep_rail}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MI0P
W=0.84
L=0.15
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
T {min size, static level} 60 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 770 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 800 0 0 {name=l144 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 120 830 0 1 {name=l145 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 120 800 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 950 0 0 {name=MI0N
W=0.42
L=0.15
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
T {min size, static level} 60 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 920 0 1 {name=l147 sig_type=std_logic lab=band0_n}
C {devices/lab_pin.sym} 80 950 0 0 {name=l148 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 120 980 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 950 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MI1P
W=0.84
L=0.15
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
T {min size, static level} 360 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 770 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l152 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 420 830 0 1 {name=l153 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 420 800 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=MI1N
W=0.42
L=0.15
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
T {min size, static level} 360 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 920 0 1 {name=l155 sig_type=std_logic lab=band1_n}
C {devices/lab_pin.sym} 380 950 0 0 {name=l156 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 420 980 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 950 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MI2P
W=0.84
L=0.15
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
T {min size, static level} 660 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 770 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 800 0 0 {name=l160 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 720 830 0 1 {name=l161 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 720 800 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 950 0 0 {name=MI2N
W=0.42
L=0.15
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
T {min size, static level} 660 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 920 0 1 {name=l163 sig_type=std_logic lab=band2_n}
C {devices/lab_pin.sym} 680 950 0 0 {name=l164 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 720 980 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 950 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MI3P
W=0.84
L=0.15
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
T {min size, static level} 960 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l168 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l169 sig_type=std_logic lab=band3_n}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=MI3N
W=0.42
L=0.15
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
T {min size, static level} 960 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l171 sig_type=std_logic lab=band3_n}
C {devices/lab_pin.sym} 980 950 0 0 {name=l172 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=MI4P
W=0.84
L=0.15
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
T {min size, static level} 1260 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l176 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l177 sig_type=std_logic lab=band4_n}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=MI4N
W=0.42
L=0.15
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
T {min size, static level} 1260 1000 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l179 sig_type=std_logic lab=band4_n}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l180 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 1320 980 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1200 0 0 {name=MOA1
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: weak inversion for low offset} 60 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l183 sig_type=std_logic lab=ota_a_d}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l184 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l185 sig_type=std_logic lab=ota_a_t}
C {devices/lab_pin.sym} 120 1200 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=MOA2
W=8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: weak inversion for low offset} 260 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l187 sig_type=std_logic lab=vhead}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l188 sig_type=std_logic lab=rep_rail}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l189 sig_type=std_logic lab=ota_a_t}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MOA3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt: keeps the pair saturated} 460 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l191 sig_type=std_logic lab=ota_a_d}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l192 sig_type=std_logic lab=ota_a_d}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=MOA4
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {lvt: room for vhead near vdd} 660 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l195 sig_type=std_logic lab=vhead}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l196 sig_type=std_logic lab=ota_a_d}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=MOA5
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {w: 40 ua tail, so vhead recovers within 10 ns of a kick from the ring's follower} 860 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l199 sig_type=std_logic lab=ota_a_t}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l200 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MOB1
W=12
L=1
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
T {w: 30 ua tail, same type as ib, to recover vtail against the ring's tail gates} 1060 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=l203 sig_type=std_logic lab=ota_b_t}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l204 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1120 1170 0 1 {name=l205 sig_type=std_logic lab=ota_b_e}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MOB2
W=6
L=0.15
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
T {enable switch, small drop} 1260 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l207 sig_type=std_logic lab=ota_b_e}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l208 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1200 0 0 {name=MOB3
W=12
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {pmos pair: inputs near 0.8 v} 1460 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l211 sig_type=std_logic lab=ota_b_d}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l212 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l213 sig_type=std_logic lab=ota_b_t}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=MOB4
W=12
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {pmos pair: inputs near 0.8 v} 1660 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l215 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l216 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l217 sig_type=std_logic lab=ota_b_t}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MOB5
W=6
L=0.5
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
T {w: mirror load, 15 ua} 1860 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l219 sig_type=std_logic lab=ota_b_d}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l220 sig_type=std_logic lab=ota_b_d}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MOB6
W=6
L=0.5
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
T {w: mirror load, 15 ua} 2060 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l223 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l224 sig_type=std_logic lab=ota_b_d}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 1200 0 0 {name=CA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l227 sig_type=std_logic lab=vhead}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1200 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l229 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 600 0 0 {name=R7
L=36
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l231 sig_type=std_logic lab=rep_lsb}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l232 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2250 600 0 0 {name=R8
L=18
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2250 570 0 0 {name=l234 sig_type=std_logic lab=rep_bit1}
C {devices/lab_pin.sym} 2250 630 0 0 {name=l235 sig_type=std_logic lab=rep_out}
C {devices/lab_pin.sym} 2230 600 0 0 {name=l236 sig_type=std_logic lab=vss}
