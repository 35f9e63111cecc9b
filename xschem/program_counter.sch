v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {start capture on both pre_out edges} 0 -160 0 0 0.3 0.3 {}
T {The start is taken from ref_clk, so the launch delay of cp_en does not enter the re-phase. While cp_en is low,
every high phase of ref_clk runs the count with fb_clk gated off, and a cp_en that rises during that phase keeps it running.
pre_out toggles every input period while the count is held, so the start is caught on both of its edges. A start caught
first by a rising edge stretches the first counted cycle by one input period (stretch), which gives both cases the same count.} 0 -120 0 0 0.2 0.2 {}
T {johnson count, cleared while run is low} 0 240 0 0 0.3 0.3 {}
T {only count0 can change at a start, so a start that violates setup cannot leave an invalid state.
run also clears count1 and count2, so the count is back at 000 one cycle after ref_clk falls, even at 600 MHz.} 0 280 0 0 0.2 0.2 {}
T {retimed output, gated by cp_en} 1200 240 0 0 0.3 0.3 {}
T {swallow decode, the last s states divide by 3} 0 640 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=pre_out}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=ref_clk}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=cp_en}
C {devices/ipin.sym} -400 150 0 0 {name=p4 lab=swallow0}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=swallow1}
C {devices/ipin.sym} -400 250 0 0 {name=p6 lab=swallow2}
C {devices/opin.sym} -400 300 0 0 {name=p7 lab=mc}
C {devices/opin.sym} -400 350 0 0 {name=p8 lab=fb_clk}
C {devices/iopin.sym} -400 400 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 450 0 0 {name=p10 lab=vss}
C {sky130_stdcells/dfrtn_1.sym} 100 40 0 0 {name=xcapture_fall VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 10 20 0 0 {name=l1 lab=pre_out}
C {devices/lab_pin.sym} 10 40 0 0 {name=l2 lab=start_fall_d}
C {devices/lab_pin.sym} 10 60 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 190 20 0 1 {name=l4 lab=start_fall}
C {sky130_stdcells/dfxtp_1.sym} 500 40 0 0 {name=xseen_fall VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 30 0 0 {name=l5 lab=pre_out}
C {devices/lab_pin.sym} 410 50 0 0 {name=l6 lab=start_fall}
C {devices/lab_pin.sym} 590 30 0 1 {name=l7 lab=seen_fall}
C {sky130_stdcells/o21a_1.sym} -150 -300 0 0 {name=xstart_fall VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -230 -340 0 0 {name=l53 lab=ref_clk}
C {devices/lab_pin.sym} -230 -300 0 0 {name=l54 lab=cp_en}
C {devices/lab_pin.sym} -230 -260 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -70 -300 0 1 {name=l56 lab=start_fall_d}
C {sky130_stdcells/or2_1.sym} 300 -300 0 0 {name=xrun VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -320 0 0 {name=l57 lab=ref_clk}
C {devices/lab_pin.sym} 240 -280 0 0 {name=l58 lab=cp_en}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l59 lab=run}
C {sky130_stdcells/nor3b_1.sym} 900 40 0 0 {name=xstretch VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 0 0 0 {name=l8 lab=count1}
C {devices/lab_pin.sym} 840 40 0 0 {name=l9 lab=seen_fall}
C {devices/lab_pin.sym} 840 80 0 0 {name=l10 lab=count0}
C {devices/lab_pin.sym} 960 40 0 1 {name=l11 lab=stretch}
C {sky130_stdcells/o21a_1.sym} 100 400 0 0 {name=xcount0_d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 360 0 0 {name=l12 lab=ref_clk}
C {devices/lab_pin.sym} 20 400 0 0 {name=l13 lab=cp_en}
C {devices/lab_pin.sym} 20 440 0 0 {name=l60 lab=count2_n}
C {devices/lab_pin.sym} 180 400 0 1 {name=l14 lab=count0_d}
C {sky130_stdcells/dfxbp_1.sym} 400 400 0 0 {name=xcount0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 390 0 0 {name=l15 lab=pre_out}
C {devices/lab_pin.sym} 310 410 0 0 {name=l16 lab=count0_d}
C {devices/lab_pin.sym} 490 390 0 1 {name=l17 lab=count0}
C {devices/lab_pin.sym} 490 410 0 1 {name=l18 lab=count0_n}
C {sky130_stdcells/dfxbp_1.sym} 700 400 0 0 {name=xcount1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 610 390 0 0 {name=l19 lab=pre_out}
C {devices/lab_pin.sym} 610 410 0 0 {name=l20 lab=count1_d}
C {devices/lab_pin.sym} 790 390 0 1 {name=l21 lab=count1}
C {devices/lab_pin.sym} 790 410 0 1 {name=l22 lab=count1_n}
C {sky130_stdcells/dfxbp_1.sym} 1000 400 0 0 {name=xcount2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 910 390 0 0 {name=l23 lab=pre_out}
C {devices/lab_pin.sym} 910 410 0 0 {name=l24 lab=count2_d}
C {devices/lab_pin.sym} 1090 390 0 1 {name=l25 lab=count2}
C {devices/lab_pin.sym} 1090 410 0 1 {name=l61 lab=count2_n}
C {sky130_stdcells/and2_1.sym} 700 560 0 0 {name=xcount1_d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 540 0 0 {name=l62 lab=count0}
C {devices/lab_pin.sym} 640 580 0 0 {name=l63 lab=run}
C {devices/lab_pin.sym} 760 560 0 1 {name=l64 lab=count1_d}
C {sky130_stdcells/and2_1.sym} 1000 560 0 0 {name=xcount2_d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 540 0 0 {name=l65 lab=count1}
C {devices/lab_pin.sym} 940 580 0 0 {name=l66 lab=run}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l67 lab=count2_d}
C {sky130_stdcells/nor4bb_1.sym} 1300 400 0 0 {name=xfb_d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 340 0 0 {name=l26 lab=count0}
C {devices/lab_pin.sym} 1240 380 0 0 {name=l27 lab=count1}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l28 lab=seen_fall}
C {devices/lab_pin.sym} 1240 460 0 0 {name=l68 lab=cp_en}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l29 lab=fb_d}
C {sky130_stdcells/dfxtp_1.sym} 1600 400 0 0 {name=xretime VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1510 390 0 0 {name=l30 lab=pre_out}
C {devices/lab_pin.sym} 1510 410 0 0 {name=l31 lab=fb_d}
C {devices/lab_pin.sym} 1690 390 0 1 {name=l32 lab=fb_q}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 1900 400 0 0 {name=xfb_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1860 400 0 0 {name=l69 lab=fb_q}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l70 lab=fb_clk}
C {sky130_stdcells/a21o_1.sym} 120 800 0 0 {name=xswallow_high VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 760 0 0 {name=l33 lab=swallow1}
C {devices/lab_pin.sym} 40 800 0 0 {name=l34 lab=swallow0}
C {devices/lab_pin.sym} 40 840 0 0 {name=l35 lab=swallow2}
C {devices/lab_pin.sym} 200 800 0 1 {name=l36 lab=swallow_high}
C {sky130_stdcells/a22o_1.sym} 420 800 0 0 {name=xswallow_low VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 740 0 0 {name=l37 lab=count0_n}
C {devices/lab_pin.sym} 340 780 0 0 {name=l38 lab=swallow1}
C {devices/lab_pin.sym} 340 820 0 0 {name=l39 lab=count1_n}
C {devices/lab_pin.sym} 340 860 0 0 {name=l40 lab=swallow0}
C {devices/lab_pin.sym} 500 800 0 1 {name=l41 lab=swallow_low}
C {sky130_stdcells/o21a_1.sym} 720 800 0 0 {name=xswallow_tail VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 640 760 0 0 {name=l42 lab=swallow_high}
C {devices/lab_pin.sym} 640 800 0 0 {name=l43 lab=swallow_low}
C {devices/lab_pin.sym} 640 840 0 0 {name=l44 lab=count2}
C {devices/lab_pin.sym} 800 800 0 1 {name=l45 lab=swallow_tail}
C {sky130_stdcells/and2_1.sym} 1000 800 0 0 {name=xswallow_four VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 780 0 0 {name=l46 lab=count1}
C {devices/lab_pin.sym} 940 820 0 0 {name=l47 lab=swallow2}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l48 lab=swallow_four}
C {sky130_stdcells/or3_1.sym} 1300 800 0 0 {name=xmode VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1240 760 0 0 {name=l49 lab=swallow_tail}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l50 lab=swallow_four}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l51 lab=stretch}
C {devices/lab_pin.sym} 1360 800 0 1 {name=l52 lab=mc}
