v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=ant}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=nodeb}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=gate}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vss}
T {Receive switch merged into the LNA series match} -20 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C_RS model=cap_mim_m3_1 W=15.0 L=15.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l5 sig_type=std_logic lab=ant}
C {lab_pin.sym} 200 -170 0 0 {name=l6 sig_type=std_logic lab=mid}
T {0.46 pF, tank with L_RS, tuned on the extracted cell at ss_hot} 260 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M_RS L=0.5 W=200 nf=40 ad=29 as=29 pd=211.6 ps=211.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=nodeb}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=gate_series}
C {lab_pin.sym} 220 30 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {near 10 Ohm, drain on node B} 260 40 0 0 0.25 0.25 {}
T {ad, as, pd, ps as Magic extracts the drawn fingers} 260 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 0 {name=M_RP L=0.5 W=220 nf=44 ad=31.9 as=31.9 pd=232.76 ps=232.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l11 sig_type=std_logic lab=nodeb}
C {lab_pin.sym} 480 0 0 0 {name=l12 sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 520 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {near 9 Ohm, 30 dB isolation at ss_hot} 560 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=R_GS W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 -170 0 0 {name=l16 sig_type=std_logic lab=gate_series}
C {lab_pin.sym} 780 -200 0 0 {name=l17 sig_type=std_logic lab=vss}
T {5 kOhm, gate floats at RF} 860 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R_GP W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 800 30 0 0 {name=l19 sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 kOhm, gate floats at RF} 860 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R_M W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {20 kOhm, DC path for mid} 860 240 0 0 0.25 0.25 {}
