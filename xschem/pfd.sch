v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase detector} -560 -260 0 0 0.4 0.4 {}
T {reset} -140 330 0 0 0.3 0.3 {}
T {keep the inverter and the nor. with the nand alone the reset ends
before both flip-flops clear at ff_cold} 100 440 0 0 0.2 0.2 {}
T {up drivers} 260 -200 0 0 0.3 0.3 {}
T {down drivers} 260 100 0 0 0.3 0.3 {}
T {the pass gate is always on. it stands in for an inverter
so the true and complement paths have two stages each} 260 -250 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=ref_clk}
C {devices/ipin.sym} -500 -120 0 0 {name=p2 lab=fb_clk}
C {devices/ipin.sym} -500 -100 0 0 {name=p9 lab=cp_en}
C {devices/opin.sym} -440 -160 0 0 {name=p3 lab=up}
C {devices/opin.sym} -440 -120 0 0 {name=p4 lab=up_b}
C {devices/opin.sym} -440 -80 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -440 -40 0 0 {name=p6 lab=dn_b}
C {devices/iopin.sym} -500 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -500 -40 0 0 {name=p8 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=xref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref_clk}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=qu}
C {sky130_stdcells/dfrtp_1.sym} 0 200 0 0 {name=xfb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 180 0 0 {name=l5 sig_type=std_logic lab=fb_clk}
C {devices/lab_pin.sym} -90 200 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 220 0 0 {name=l7 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 90 180 0 1 {name=l8 sig_type=std_logic lab=qd}
C {sky130_stdcells/nand2_1.sym} 0 400 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 380 0 0 {name=l9 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} -60 420 0 0 {name=l10 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 60 400 0 1 {name=l11 sig_type=std_logic lab=both_b}
C {sky130_stdcells/inv_1.sym} 160 400 0 0 {name=xdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 400 0 0 {name=l12 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 200 400 0 1 {name=l13 sig_type=std_logic lab=both}
C {sky130_stdcells/nor2_1.sym} 320 400 0 0 {name=xdelay2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 380 0 0 {name=l14 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 380 400 0 1 {name=l15 sig_type=std_logic lab=rst_b}
C {sky130_stdcells/inv_1.sym} 300 -100 0 0 {name=xup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -100 0 0 {name=l16 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l17 sig_type=std_logic lab=qu_b}
C {sky130_stdcells/inv_2.sym} 450 -100 0 0 {name=xup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -100 0 0 {name=l18 sig_type=std_logic lab=qu_b}
C {devices/lab_pin.sym} 490 -100 0 1 {name=l19 sig_type=std_logic lab=up}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l20 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l22 sig_type=std_logic lab=qu_pass}
C {devices/lab_pin.sym} 320 0 0 1 {name=l23 sig_type=std_logic lab=vss}
T {w: minimum, wider gates raised the offset} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l24 sig_type=std_logic lab=qu_pass}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l26 sig_type=std_logic lab=qu}
C {devices/lab_pin.sym} 420 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {w: minimum, pass gate fixed on} 380 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 550 0 0 0 {name=xup3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 0 0 0 {name=l28 sig_type=std_logic lab=qu_pass}
C {devices/lab_pin.sym} 590 0 0 1 {name=l29 sig_type=std_logic lab=up_b}
C {sky130_stdcells/inv_1.sym} 300 160 0 0 {name=xdn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 160 0 0 {name=l30 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 340 160 0 1 {name=l31 sig_type=std_logic lab=qd_b}
C {sky130_stdcells/inv_2.sym} 450 160 0 0 {name=xdn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 160 0 0 {name=l32 sig_type=std_logic lab=qd_b}
C {devices/lab_pin.sym} 490 160 0 1 {name=l33 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M3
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
C {devices/lab_pin.sym} 320 230 0 1 {name=l34 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 290 0 1 {name=l36 sig_type=std_logic lab=qd_pass}
C {devices/lab_pin.sym} 320 260 0 1 {name=l37 sig_type=std_logic lab=vss}
T {w: same as the up pass gate} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M4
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
C {devices/lab_pin.sym} 420 290 0 1 {name=l38 sig_type=std_logic lab=qd_pass}
C {devices/lab_pin.sym} 380 260 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 230 0 1 {name=l40 sig_type=std_logic lab=qd}
C {devices/lab_pin.sym} 420 260 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {w: same as the up pass gate} 380 320 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 550 260 0 0 {name=xdn3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 260 0 0 {name=l42 sig_type=std_logic lab=qd_pass}
C {devices/lab_pin.sym} 590 260 0 1 {name=l43 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 260 420 0 0 {name=l44 sig_type=std_logic lab=cp_en_b}
C {sky130_stdcells/inv_1.sym} 160 520 0 0 {name=xhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 120 520 0 0 {name=l45 sig_type=std_logic lab=cp_en}
C {devices/lab_pin.sym} 200 520 0 1 {name=l46 sig_type=std_logic lab=cp_en_b}
T {both flip-flops stay cleared while cp_en is low. otherwise the reference edge
that launches cp_en is stored, pairs with the first feedback edge a period
later and pumps vctrl for a whole period} 100 560 0 0 0.2 0.2 {}
