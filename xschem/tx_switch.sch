v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=ant}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=tx}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=gate}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vddh}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=vss}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=body}
C {iopin.sym} 0 -160 0 0 {name=p7 lab=dnw}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=gate_shunt}
C {iopin.sym} 0 -80 0 0 {name=p9 lab=bias}
C {iopin.sym} 0 -40 0 0 {name=p10 lab=body_shunt}
T {body, body_shunt and deep n-well ports carry the well junctions, which are placed beside the cell} -20 0 0 0 0.25 0.25 {}
T {Floating-body TX series switch and RX-mode shunt in p-wells over one deep n-well} -20 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M_T L=0.5 W=1500 nf=150 ad=217.5 as=217.5 pd=1543.5 ps=1543.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=ant}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=body}
T {3 Ohm at ss_hot, six rows of 25 fingers of 10 um, junctions as extracted} 260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=C_S model=cap_mim_m3_1 W=86 L=86 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l10 sig_type=std_logic lab=sd}
C {lab_pin.sym} 200 280 0 0 {name=l11 sig_type=std_logic lab=tx}
T {15 pF, AC coupling at tx} 260 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R_G W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l12 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 30 0 0 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} 480 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {5 kOhm (5.9 at ss_hot), 200 x 1/(wC_G), tau near 18 ns with the driver} 560 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=R_DS W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 220 0 0 {name=l15 sig_type=std_logic lab=ant}
C {lab_pin.sym} 500 280 0 0 {name=l16 sig_type=std_logic lab=sd}
C {lab_pin.sym} 480 250 0 0 {name=l17 sig_type=std_logic lab=vss}
T {20 kOhm, both sides at 0 V} 560 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R_B W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=body}
C {lab_pin.sym} 800 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 kOhm, >= 1.8 kOhm at low res} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=R_W W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l21 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 800 280 0 0 {name=l22 sig_type=std_logic lab=dnw}
C {lab_pin.sym} 780 250 0 0 {name=l23 sig_type=std_logic lab=vss}
T {20 kOhm, holds the well at vddh with little RF loss} 860 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C_W model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l24 sig_type=std_logic lab=ant}
C {lab_pin.sym} 1100 30 0 0 {name=l25 sig_type=std_logic lab=dnw}
T {0.2 pF, against the wells the deep n-well follows ant at about 0.55} 1160 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=M_SH L=0.5 W=340 nf=34 ad=49.3 as=49.3 pd=349.86 ps=349.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l30 sig_type=std_logic lab=drain_shunt}
C {lab_pin.sym} 180 600 0 0 {name=l31 sig_type=std_logic lab=g_shunt}
C {lab_pin.sym} 220 630 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 600 0 0 {name=l33 sig_type=std_logic lab=body_shunt}
T {RX-mode shunt, two rows of 17 fingers of 10 um} 260 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C_SD model=cap_mim_m3_1 W=48 L=48 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l34 sig_type=std_logic lab=sd}
C {lab_pin.sym} 500 630 0 0 {name=l35 sig_type=std_logic lab=drain_shunt}
T {4.7 pF, lets the shunt's drain sit at the bias} 560 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C_SB model=cap_mim_m3_1 W=88 L=88 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l36 sig_type=std_logic lab=bias}
C {lab_pin.sym} 800 630 0 0 {name=l37 sig_type=std_logic lab=vss}
T {16 pF, shunt source to RF ground} 860 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1100 600 0 0 {name=R_SD W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 570 0 0 {name=l38 sig_type=std_logic lab=drain_shunt}
C {lab_pin.sym} 1100 630 0 0 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1080 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {6.3 kOhm, trims the drain to the bias after the channel has carried most of it, 30 ns with C_SD} 1160 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=R_GS W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=l41 sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 1400 630 0 0 {name=l42 sig_type=std_logic lab=g_shunt}
C {lab_pin.sym} 1380 600 0 0 {name=l43 sig_type=std_logic lab=vss}
T {10 kOhm, gate floats at RF} 1460 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1700 600 0 0 {name=R_BS W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 570 0 0 {name=l44 sig_type=std_logic lab=body_shunt}
C {lab_pin.sym} 1700 630 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {10 kOhm, body floats at RF} 1760 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=C_BS model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l49 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2300 630 0 0 {name=l50 sig_type=std_logic lab=body}
T {1.25 pF, pulls the body towards sd, which leads ant by M_T's drop} 2360 640 0 0 0.25 0.25 {}
