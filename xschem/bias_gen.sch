v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=en}
C {devices/opin.sym} -300 -870 0 0 {name=p2 lab=ib_cp}
C {devices/opin.sym} -300 -840 0 0 {name=p3 lab=ib_rep}
C {devices/opin.sym} -300 -810 0 0 {name=p4 lab=vmid}
C {devices/opin.sym} -200 -810 0 0 {name=p7 lab=vlo}
C {devices/opin.sym} -200 -780 0 0 {name=p8 lab=vhi}
C {devices/iopin.sym} -300 -780 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -750 0 0 {name=p6 lab=vss}
T {enable inverter} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
T {w: drives four small switch gates} 40 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M2
L=0.15
W=0.5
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
T {w: half the pmos, balanced edges} 40 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {constant-gm core} 280 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M3
L=2
W=4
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
T {lvt for headroom at 1.71 v, long l} 340 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 lab=nbias}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 0 {name=M4
L=2
W=4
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
T {same as m3, unity mirror} 540 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 520 -570 0 1 {name=l15 lab=pbias}
C {devices/lab_pin.sym} 520 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=M5
L=2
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
T {w/l 1: strong inversion at 10 ua} 340 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -450 0 0 {name=M6
L=2
W=8
nf=4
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
T {four m5 fingers, gm ratio 4} 540 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l23 lab=degen}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 -330 0 0 {name=R1
L=26.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
T {l: 10 ua at tt} 540 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l25 lab=degen}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l27 lab=vss}
T {disable clamps} 680 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
T {w: small, only holds pbias high} 740 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=M8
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
T {w: small, only holds nbias low} 740 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l32 lab=nbias}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l33 lab=en_b}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l35 lab=vss}
T {start-up} 880 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
T {w: switch only, r2 sets current} 940 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l37 lab=en_b}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l38 lab=start_supply}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 -480 0 0 {name=R2
L=70
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
T {l: about 4 ua once running} 940 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -510 0 1 {name=l40 lab=start_supply}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l41 lab=start}
C {devices/lab_pin.sym} 900 -480 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=M10
L=1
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
T {w/l: holds start near 0.1 v} 940 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -380 0 1 {name=l43 lab=start}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 920 -350 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=M11
L=0.5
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
T {l: 0.5 um, off at 0.1 v gate} 1140 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l47 lab=pbias}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l48 lab=start}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=M12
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
T {w: minimum, start node clamp} 1140 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l51 lab=start}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l52 lab=en_b}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l54 lab=vss}
T {output sinks} 1280 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -450 0 0 {name=M13
L=2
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
T {copy of m5, 1:1 mirror} 1340 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -480 0 1 {name=l55 lab=ib_cp}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l56 lab=nbias}
C {devices/lab_pin.sym} 1320 -420 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1320 -450 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -450 0 0 {name=M14
L=2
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
T {copy of m5, 1:1 mirror} 1540 -430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l59 lab=ib_rep}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l60 lab=nbias}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l62 lab=vss}
T {vmid divider} 1680 -700 0 0 0.3 0.3 {}
T {ten over nine equal units give 0.4737, and the on-resistance of m15 pulls it to 0.472 of vdd.
resize m15 only together with the units. vlo and vhi are the taps one unit below and above vmid.} 1680 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=M15
L=0.15
W=96
nf=24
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
T {w: about 33 ohm, part of ratio} 1740 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l64 lab=en_b}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l65 lab=divider_top}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -450 0 0 {name=R3
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -480 0 1 {name=l67 lab=divider_top}
C {devices/lab_pin.sym} 1800 -420 0 1 {name=l68 lab=upper1}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1880 -450 0 0 {name=R4
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1880 -480 0 1 {name=l70 lab=upper1}
C {devices/lab_pin.sym} 1880 -420 0 1 {name=l71 lab=upper2}
C {devices/lab_pin.sym} 1860 -450 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1960 -450 0 0 {name=R5
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1960 -480 0 1 {name=l73 lab=upper2}
C {devices/lab_pin.sym} 1960 -420 0 1 {name=l74 lab=upper3}
C {devices/lab_pin.sym} 1940 -450 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2040 -450 0 0 {name=R6
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2040 -480 0 1 {name=l76 lab=upper3}
C {devices/lab_pin.sym} 2040 -420 0 1 {name=l77 lab=upper4}
C {devices/lab_pin.sym} 2020 -450 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2120 -450 0 0 {name=R7
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=l79 lab=upper4}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l80 lab=upper5}
C {devices/lab_pin.sym} 2100 -450 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 -450 0 0 {name=R8
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -480 0 1 {name=l82 lab=upper5}
C {devices/lab_pin.sym} 2200 -420 0 1 {name=l83 lab=upper6}
C {devices/lab_pin.sym} 2180 -450 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2280 -450 0 0 {name=R9
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2280 -480 0 1 {name=l85 lab=upper6}
C {devices/lab_pin.sym} 2280 -420 0 1 {name=l86 lab=upper7}
C {devices/lab_pin.sym} 2260 -450 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2360 -450 0 0 {name=R10
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2360 -480 0 1 {name=l88 lab=upper7}
C {devices/lab_pin.sym} 2360 -420 0 1 {name=l89 lab=upper8}
C {devices/lab_pin.sym} 2340 -450 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2440 -450 0 0 {name=R11
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2440 -480 0 1 {name=l91 lab=upper8}
C {devices/lab_pin.sym} 2440 -420 0 1 {name=l92 lab=vhi}
C {devices/lab_pin.sym} 2420 -450 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2520 -450 0 0 {name=R12
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -480 0 1 {name=l94 lab=vhi}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l95 lab=vmid}
C {devices/lab_pin.sym} 2500 -450 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 -450 0 0 {name=R13
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -480 0 1 {name=l97 lab=vmid}
C {devices/lab_pin.sym} 2600 -420 0 1 {name=l98 lab=vlo}
C {devices/lab_pin.sym} 2580 -450 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2680 -450 0 0 {name=R14
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2680 -480 0 1 {name=l100 lab=vlo}
C {devices/lab_pin.sym} 2680 -420 0 1 {name=l101 lab=lower2}
C {devices/lab_pin.sym} 2660 -450 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2760 -450 0 0 {name=R15
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2760 -480 0 1 {name=l103 lab=lower2}
C {devices/lab_pin.sym} 2760 -420 0 1 {name=l104 lab=lower3}
C {devices/lab_pin.sym} 2740 -450 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2840 -450 0 0 {name=R16
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2840 -480 0 1 {name=l106 lab=lower3}
C {devices/lab_pin.sym} 2840 -420 0 1 {name=l107 lab=lower4}
C {devices/lab_pin.sym} 2820 -450 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2920 -450 0 0 {name=R17
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2920 -480 0 1 {name=l109 lab=lower4}
C {devices/lab_pin.sym} 2920 -420 0 1 {name=l110 lab=lower5}
C {devices/lab_pin.sym} 2900 -450 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3000 -450 0 0 {name=R18
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -480 0 1 {name=l112 lab=lower5}
C {devices/lab_pin.sym} 3000 -420 0 1 {name=l113 lab=lower6}
C {devices/lab_pin.sym} 2980 -450 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3080 -450 0 0 {name=R19
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3080 -480 0 1 {name=l115 lab=lower6}
C {devices/lab_pin.sym} 3080 -420 0 1 {name=l116 lab=lower7}
C {devices/lab_pin.sym} 3060 -450 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3160 -450 0 0 {name=R20
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3160 -480 0 1 {name=l118 lab=lower7}
C {devices/lab_pin.sym} 3160 -420 0 1 {name=l119 lab=lower8}
C {devices/lab_pin.sym} 3140 -450 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 3240 -450 0 0 {name=R21
L=7.68
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3240 -480 0 1 {name=l121 lab=lower8}
C {devices/lab_pin.sym} 3240 -420 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 3220 -450 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -300 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {w, l: 2 pf against steering pair kickback} 2620 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l124 lab=vmid}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l125 lab=vss}
