v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -560 0 0 {name=p1 lab=ant}
C {iopin.sym} 0 -520 0 0 {name=p2 lab=nodeb}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=gate}
C {iopin.sym} 0 -440 0 0 {name=p4 lab=vddh}
C {iopin.sym} 0 -400 0 0 {name=p5 lab=vss}
C {iopin.sym} 0 -360 0 0 {name=p6 lab=body_top}
C {iopin.sym} 0 -320 0 0 {name=p7 lab=body_series}
C {iopin.sym} 0 -280 0 0 {name=p8 lab=body_shunt}
C {iopin.sym} 0 -240 0 0 {name=p9 lab=dnw}
T {Receive switch merged into the LNA series match: two stacks of floating-body switches in p-wells over one deep n-well} -20 -640 0 0 0.4 0.4 {}
T {body and deep n-well ports carry the well junctions, which are placed beside the cell} -20 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C_RS model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l1 sig_type=std_logic lab=ant}
C {lab_pin.sym} 200 -170 0 0 {name=l2 sig_type=std_logic lab=mid}
T {0.43 pF, tank with L_RS, tuned on the extracted cell at ss_hot:} 260 -160 0 0 0.25 0.25 {}
T {just below the isolation peak, where the TX loss falls faster} 260 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C_B model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l3 sig_type=std_logic lab=body_top}
C {lab_pin.sym} 700 -170 0 0 {name=l4 sig_type=std_logic lab=nodeb}
T {0.13 pF: the lower well follows node B, so that its junctions} 760 -160 0 0 0.25 0.25 {}
T {see about half of M_RS1 and M_RP1 in RX} 760 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=M_RS1 L=0.5 W=400 nf=40 ad=58 as=58 pd=411.6 ps=411.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=nodeb}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=gate_series1}
C {lab_pin.sym} 220 130 0 0 {name=l7 sig_type=std_logic lab=series_middle}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=body_top}
T {stack of two at 400 um, 10.6 Ohm on (16 at ss_hot):} 260 140 0 0 0.25 0.25 {}
T {each sees about half of node B to mid in RX} 260 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=M_RS2 L=0.5 W=400 nf=40 ad=58 as=58 pd=411.6 ps=411.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 sig_type=std_logic lab=series_middle}
C {lab_pin.sym} 180 300 0 0 {name=l10 sig_type=std_logic lab=gate_series2}
C {lab_pin.sym} 220 330 0 0 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 300 0 0 {name=l12 sig_type=std_logic lab=body_series}
T {ad, as, pd, ps as Magic extracts the drawn fingers} 260 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M_RP1 L=0.5 W=520 nf=52 ad=75.4 as=75.4 pd=535.08 ps=535.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l13 sig_type=std_logic lab=nodeb}
C {lab_pin.sym} 680 100 0 0 {name=l14 sig_type=std_logic lab=gate_shunt1}
C {lab_pin.sym} 720 130 0 0 {name=l15 sig_type=std_logic lab=shunt_middle}
C {lab_pin.sym} 720 100 0 0 {name=l16 sig_type=std_logic lab=body_top}
T {stack of two at 520 um, 8.1 Ohm on (12.4 at ss_hot):} 760 140 0 0 0.25 0.25 {}
T {each sees about half of node B in RX} 760 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 300 0 0 {name=M_RP2 L=0.5 W=520 nf=52 ad=75.4 as=75.4 pd=535.08 ps=535.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l17 sig_type=std_logic lab=shunt_middle}
C {lab_pin.sym} 680 300 0 0 {name=l18 sig_type=std_logic lab=gate_shunt2}
C {lab_pin.sym} 720 330 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l20 sig_type=std_logic lab=body_shunt}
T {ad, as, pd, ps as Magic extracts} 760 340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -200 0 0 {name=R_GS1 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 -170 0 0 {name=l22 sig_type=std_logic lab=gate_series1}
C {lab_pin.sym} 1180 -200 0 0 {name=l23 sig_type=std_logic lab=vss}
T {4 kOhm, gate floats at RF} 1260 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R_GS2 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 30 0 0 {name=l25 sig_type=std_logic lab=gate_series2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {4 kOhm, gate floats at RF} 1260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R_GP1 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 230 0 0 {name=l28 sig_type=std_logic lab=gate_shunt1}
C {lab_pin.sym} 1180 200 0 0 {name=l29 sig_type=std_logic lab=vss}
T {4 kOhm, gate floats at RF} 1260 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R_GP2 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 430 0 0 {name=l31 sig_type=std_logic lab=gate_shunt2}
C {lab_pin.sym} 1180 400 0 0 {name=l32 sig_type=std_logic lab=vss}
T {4 kOhm, gate floats at RF} 1260 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -200 0 0 {name=R_B_TOP W=0.35 L=4.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l33 sig_type=std_logic lab=body_top}
C {lab_pin.sym} 1700 -170 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {5 kOhm, body floats at RF; 20 kOhm let the guard's edges lift it 0.3 V forward} 1760 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R_B_SERIES W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l36 sig_type=std_logic lab=body_series}
C {lab_pin.sym} 1700 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {20 kOhm, body floats at RF, at vss in DC} 1760 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1700 200 0 0 {name=R_B_SHUNT W=0.35 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 170 0 0 {name=l39 sig_type=std_logic lab=body_shunt}
C {lab_pin.sym} 1700 230 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l41 sig_type=std_logic lab=vss}
T {2 kOhm, body floats at RF; holds it and the shunt middle together on the guard's edges} 1760 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -200 0 0 {name=R_SM W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -230 0 0 {name=l42 sig_type=std_logic lab=series_middle}
C {lab_pin.sym} 2200 -170 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {20 kOhm, DC path for the series middle} 2260 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R_PM W=0.35 L=1.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l45 sig_type=std_logic lab=shunt_middle}
C {lab_pin.sym} 2200 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l47 sig_type=std_logic lab=vss}
T {2 kOhm, DC path for the shunt middle, held with the shunt body on the guard's edges} 2260 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R_M W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l48 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2200 230 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l50 sig_type=std_logic lab=vss}
T {20 kOhm, DC path for mid} 2260 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=R_W W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l51 sig_type=std_logic lab=dnw}
C {lab_pin.sym} 2200 430 0 0 {name=l52 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2180 400 0 0 {name=l53 sig_type=std_logic lab=vss}
T {20 kOhm, deep n-well at vddh} 2260 440 0 0 0.25 0.25 {}
