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
T {body and deep n-well ports carry the well junctions, which are placed beside the cell} -20 -120 0 0 0.25 0.25 {}
T {Floating-body TX series switch in p-well over deep n-well} -20 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M_T L=0.5 W=1500 nf=150 ad=217.5 as=217.5 pd=1543.5 ps=1543.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=ant}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=sd}
C {lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=body}
T {3 Ohm at ss_hot, six rows of 25 fingers of 10 um, junctions as extracted} 260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=C_S model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l10 sig_type=std_logic lab=sd}
C {lab_pin.sym} 200 280 0 0 {name=l11 sig_type=std_logic lab=tx}
T {10 pF, AC coupling at tx} 260 290 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R_B W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=body}
C {lab_pin.sym} 800 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 kOhm, >= 1.8 kOhm at low res} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 250 0 0 {name=R_W W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l21 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 800 280 0 0 {name=l22 sig_type=std_logic lab=dnw}
C {lab_pin.sym} 780 250 0 0 {name=l23 sig_type=std_logic lab=vss}
T {5 kOhm, 230 x 1/(wC_W)} 860 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C_W model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l24 sig_type=std_logic lab=ant}
C {lab_pin.sym} 1100 30 0 0 {name=l25 sig_type=std_logic lab=dnw}
T {3 pF, deep n-well follows ant} 1160 40 0 0 0.25 0.25 {}
