v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input coupling and self bias} -240 -640 0 0 0.3 0.3 {}
T {keeper pair} 440 -640 0 0 0.3 0.3 {}
T {output chain} 840 -240 0 0 0.3 0.3 {}
T {trim bank} 660 200 0 0 0.3 0.3 {}
T {mp3p and mn3p only load latch_p like the main path loads latch_n} 640 -600 0 0 0.2 0.2 {}
T {a bank node floats while its switch is off, so only the
switch junction in series with the mim is left on load} 660 230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -670 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -400 -550 0 0 {name=p6 lab=trim3}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=trim4}
C {devices/ipin.sym} -400 -490 0 0 {name=p8 lab=trim5}
C {devices/opin.sym} -400 -460 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -400 -430 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -440 0 0 {name=Ccp model=cap_mim_m3_1 W=4.45 L=4.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -470 0 1 {name=l1 lab=in_p}
C {devices/lab_pin.sym} -200 -410 0 1 {name=l2 lab=gate_p}
T {21 ff: 0.72 of the swing reaches the gate} -300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -60 -440 0 0 {name=Rfbp
L=150
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -60 -470 0 1 {name=l3 lab=amp_p}
C {devices/lab_pin.sym} -60 -410 0 1 {name=l4 lab=gate_p}
C {devices/lab_pin.sym} -80 -440 0 0 {name=l5 lab=vss}
T {l: bias pole near 40 mhz} -100 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=Mp1p
L=0.15
W=6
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
C {devices/lab_pin.sym} 120 -470 0 1 {name=l6 lab=amp_p}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l7 lab=gate_p}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 120 -500 0 1 {name=l9 lab=vdd}
T {w: twice mn1p, trip near mid supply} 80 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=Mn1p
L=0.15
W=3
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
C {devices/lab_pin.sym} 120 -410 0 1 {name=l10 lab=amp_p}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l11 lab=gate_p}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l13 lab=vss}
T {w: 3 um, front end mismatch sets the duty spread} 80 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=Mp2p
L=0.15
W=6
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
C {devices/lab_pin.sym} 320 -470 0 1 {name=l14 lab=latch_p}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l15 lab=amp_p}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l17 lab=vdd}
T {w: matches mp1p, trips alike} 280 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=Mn2p
L=0.15
W=3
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
C {devices/lab_pin.sym} 320 -410 0 1 {name=l18 lab=latch_p}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l19 lab=amp_p}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l21 lab=vss}
T {w: matches mn1p, trips alike} 280 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=Mpkp
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 520 -470 0 1 {name=l22 lab=latch_p}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l23 lab=latch_n}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l25 lab=vdd}
T {w: minimum, weak against mp2p} 480 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=Mnkp
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 520 -410 0 1 {name=l26 lab=latch_p}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l27 lab=latch_n}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l29 lab=vss}
T {w: minimum, weak against mn2p} 480 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=Mp3p
L=0.15
W=6.8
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
C {devices/lab_pin.sym} 720 -470 0 1 {name=l30 lab=dummy}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l31 lab=latch_p}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l33 lab=vdd}
T {w: copy of mp3n} 680 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=Mn3p
L=0.15
W=3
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
C {devices/lab_pin.sym} 720 -410 0 1 {name=l34 lab=dummy}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l35 lab=latch_p}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l37 lab=vss}
T {w: copy of mn3n} 680 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -40 0 0 {name=Ccn model=cap_mim_m3_1 W=4.45 L=4.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -70 0 1 {name=l38 lab=in_n}
C {devices/lab_pin.sym} -200 -10 0 1 {name=l39 lab=gate_n}
T {21 ff: copy of ccp} -300 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -60 -40 0 0 {name=Rfbn
L=150
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -60 -70 0 1 {name=l40 lab=amp_n}
C {devices/lab_pin.sym} -60 -10 0 1 {name=l41 lab=gate_n}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l42 lab=vss}
T {l: copy of rfbp} -100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=Mp1n
L=0.15
W=6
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
C {devices/lab_pin.sym} 120 -70 0 1 {name=l43 lab=amp_n}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l44 lab=gate_n}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l46 lab=vdd}
T {w: copy of mp1p} 80 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=Mn1n
L=0.15
W=3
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
C {devices/lab_pin.sym} 120 -10 0 1 {name=l47 lab=amp_n}
C {devices/lab_pin.sym} 80 20 0 0 {name=l48 lab=gate_n}
C {devices/lab_pin.sym} 120 50 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 120 20 0 1 {name=l50 lab=vss}
T {w: copy of mn1p} 80 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mp2n
L=0.15
W=6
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
C {devices/lab_pin.sym} 320 -70 0 1 {name=l51 lab=latch_n}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l52 lab=amp_n}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l54 lab=vdd}
T {w: copy of mp2p} 280 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 0 0 {name=Mn2n
L=0.15
W=3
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
C {devices/lab_pin.sym} 320 -10 0 1 {name=l55 lab=latch_n}
C {devices/lab_pin.sym} 280 20 0 0 {name=l56 lab=amp_n}
C {devices/lab_pin.sym} 320 50 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 320 20 0 1 {name=l58 lab=vss}
T {w: copy of mn2p} 280 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=Mpkn
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 520 -70 0 1 {name=l59 lab=latch_n}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l60 lab=latch_p}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l62 lab=vdd}
T {w: copy of mpkp} 480 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 0 0 {name=Mnkn
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 520 -10 0 1 {name=l63 lab=latch_n}
C {devices/lab_pin.sym} 480 20 0 0 {name=l64 lab=latch_p}
C {devices/lab_pin.sym} 520 50 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 520 20 0 1 {name=l66 lab=vss}
T {w: copy of mnkp} 480 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=Mp3n
L=0.15
W=6.8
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
C {devices/lab_pin.sym} 720 -70 0 1 {name=l67 lab=pre}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l68 lab=latch_n}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l70 lab=vdd}
T {w: 6.8 um puts duty at 49.1% at tt, 50.8% at ss_hot} 680 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 20 0 0 {name=Mn3n
L=0.15
W=3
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
C {devices/lab_pin.sym} 720 -10 0 1 {name=l71 lab=pre}
C {devices/lab_pin.sym} 680 20 0 0 {name=l72 lab=latch_n}
C {devices/lab_pin.sym} 720 50 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 720 20 0 1 {name=l74 lab=vss}
T {w: fanout near 5 into mp4, mn4} 680 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=Mp4
L=0.15
W=32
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
C {devices/lab_pin.sym} 920 -70 0 1 {name=l75 lab=load}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l76 lab=pre}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l78 lab=vdd}
T {w: trim lsb 0.92 to 1.24 ps at ss_hot} 880 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 0 0 {name=Mn4
L=0.15
W=14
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
C {devices/lab_pin.sym} 920 -10 0 1 {name=l79 lab=load}
C {devices/lab_pin.sym} 880 20 0 0 {name=l80 lab=pre}
C {devices/lab_pin.sym} 920 50 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 920 20 0 1 {name=l82 lab=vss}
T {w: trim lsb 0.92 to 1.24 ps at ss_hot} 880 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Mp5
L=0.15
W=36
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
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l83 lab=out}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l84 lab=load}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l86 lab=vdd}
T {w: 210 ff load; 36 to 14 puts duty at 50.5% at ss_hot} 1080 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=Mn5
L=0.15
W=14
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
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l87 lab=out}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l88 lab=load}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l90 lab=vss}
T {w: wide enough that the stage's own skew stays small at ss_hot} 1080 70 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -40 0 0 {name=cw_load m=1 value=5f}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l91 lab=load}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l92 lab=vss}
T {wire estimate, 5 ff floor} 1280 20 0 0 0.2 0.2 {}
T {upper bits repeat one two-unit mim cell, so the
edge bias of each corner scales them alike} 1300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=Ct0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 1 {name=l93 lab=load}
C {devices/lab_pin.sym} 700 330 0 1 {name=l94 lab=bank0}
T {one unit, smallest mim} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 420 0 0 {name=Mt0
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 700 390 0 1 {name=l95 lab=bank0}
C {devices/lab_pin.sym} 660 420 0 0 {name=l96 lab=trim0}
C {devices/lab_pin.sym} 700 450 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 700 420 0 1 {name=l98 lab=vss}
T {w: 0.42 um per mim unit} 660 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=Ct1 model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l99 lab=load}
C {devices/lab_pin.sym} 900 330 0 1 {name=l100 lab=bank1}
T {two units, one cell} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 420 0 0 {name=Mt1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 900 390 0 1 {name=l101 lab=bank1}
C {devices/lab_pin.sym} 860 420 0 0 {name=l102 lab=trim1}
C {devices/lab_pin.sym} 900 450 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 900 420 0 1 {name=l104 lab=vss}
T {w: 0.42 um per mim unit} 860 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=Ct2a model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l105 lab=load}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l106 lab=bank2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 300 0 0 {name=Ct2b model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 270 0 1 {name=l107 lab=load}
C {devices/lab_pin.sym} 1160 330 0 1 {name=l108 lab=bank2}
T {four units, two cells} 1060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 420 0 0 {name=Mt2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1100 390 0 1 {name=l109 lab=bank2}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l110 lab=trim2}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1100 420 0 1 {name=l112 lab=vss}
T {w: 0.42 um per mim unit} 1060 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=Ct3a model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l113 lab=load}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l114 lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 300 0 0 {name=Ct3b model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 270 0 1 {name=l115 lab=load}
C {devices/lab_pin.sym} 1360 330 0 1 {name=l116 lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 300 0 0 {name=Ct3c model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l117 lab=load}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l118 lab=bank3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 300 0 0 {name=Ct3d model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 270 0 1 {name=l119 lab=load}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l120 lab=bank3}
T {eight units, four cells} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 420 0 0 {name=Mt3
L=0.15
W=3.36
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
C {devices/lab_pin.sym} 1300 390 0 1 {name=l121 lab=bank3}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l122 lab=trim3}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l124 lab=vss}
T {w: 0.42 um per mim unit} 1260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 620 0 0 {name=Ct4a model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 590 0 1 {name=l125 lab=load}
C {devices/lab_pin.sym} 700 650 0 1 {name=l126 lab=bank4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 620 0 0 {name=Ct4b model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 590 0 1 {name=l127 lab=load}
C {devices/lab_pin.sym} 760 650 0 1 {name=l128 lab=bank4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 620 0 0 {name=Ct4c model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 590 0 1 {name=l129 lab=load}
C {devices/lab_pin.sym} 820 650 0 1 {name=l130 lab=bank4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 620 0 0 {name=Ct4d model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 590 0 1 {name=l131 lab=load}
C {devices/lab_pin.sym} 880 650 0 1 {name=l132 lab=bank4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 620 0 0 {name=Ct4e model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 590 0 1 {name=l133 lab=load}
C {devices/lab_pin.sym} 940 650 0 1 {name=l134 lab=bank4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 620 0 0 {name=Ct4f model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l135 lab=load}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l136 lab=bank4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 620 0 0 {name=Ct4g model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 590 0 1 {name=l137 lab=load}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l138 lab=bank4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 620 0 0 {name=Ct4h model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 590 0 1 {name=l139 lab=load}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l140 lab=bank4}
T {16 units, eight cells} 1180 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 740 0 0 {name=Mt4
L=0.15
W=6.72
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
C {devices/lab_pin.sym} 700 710 0 1 {name=l141 lab=bank4}
C {devices/lab_pin.sym} 660 740 0 0 {name=l142 lab=trim4}
C {devices/lab_pin.sym} 700 770 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 700 740 0 1 {name=l144 lab=vss}
T {w: 0.42 um per mim unit} 660 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 940 0 0 {name=Ct5a model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 910 0 1 {name=l145 lab=load}
C {devices/lab_pin.sym} 700 970 0 1 {name=l146 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 940 0 0 {name=Ct5b model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 910 0 1 {name=l147 lab=load}
C {devices/lab_pin.sym} 760 970 0 1 {name=l148 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 940 0 0 {name=Ct5c model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 910 0 1 {name=l149 lab=load}
C {devices/lab_pin.sym} 820 970 0 1 {name=l150 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 940 0 0 {name=Ct5d model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 910 0 1 {name=l151 lab=load}
C {devices/lab_pin.sym} 880 970 0 1 {name=l152 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 940 0 0 {name=Ct5e model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 910 0 1 {name=l153 lab=load}
C {devices/lab_pin.sym} 940 970 0 1 {name=l154 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 940 0 0 {name=Ct5f model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l155 lab=load}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l156 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 940 0 0 {name=Ct5g model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l157 lab=load}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l158 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 940 0 0 {name=Ct5h model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l159 lab=load}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l160 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 940 0 0 {name=Ct5i model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 910 0 1 {name=l161 lab=load}
C {devices/lab_pin.sym} 1180 970 0 1 {name=l162 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 940 0 0 {name=Ct5j model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 910 0 1 {name=l163 lab=load}
C {devices/lab_pin.sym} 1240 970 0 1 {name=l164 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 940 0 0 {name=Ct5k model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 910 0 1 {name=l165 lab=load}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l166 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 940 0 0 {name=Ct5l model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 910 0 1 {name=l167 lab=load}
C {devices/lab_pin.sym} 1360 970 0 1 {name=l168 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 940 0 0 {name=Ct5m model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l169 lab=load}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l170 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 940 0 0 {name=Ct5n model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 910 0 1 {name=l171 lab=load}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l172 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 940 0 0 {name=Ct5o model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 910 0 1 {name=l173 lab=load}
C {devices/lab_pin.sym} 1540 970 0 1 {name=l174 lab=bank5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 940 0 0 {name=Ct5p model=cap_mim_m3_1 W=1 L=2.15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 910 0 1 {name=l175 lab=load}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l176 lab=bank5}
T {32 units, 16 cells} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1060 0 0 {name=Mt5
L=0.15
W=13.44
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
C {devices/lab_pin.sym} 700 1030 0 1 {name=l177 lab=bank5}
C {devices/lab_pin.sym} 660 1060 0 0 {name=l178 lab=trim5}
C {devices/lab_pin.sym} 700 1090 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 700 1060 0 1 {name=l180 lab=vss}
T {w: 0.42 um per mim unit} 660 1120 0 0 0.2 0.2 {}
