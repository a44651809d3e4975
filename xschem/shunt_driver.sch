v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=in}
C {opin.sym} 0 -360 0 0 {name=p2 lab=gate}
C {opin.sym} 0 -200 0 0 {name=p6 lab=bias}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vddh}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=vss}
T {Level shifter to vddh with a delayed, inverted gate output and a bias output} -20 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MPI L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 0 {name=l2 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 180 -100 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {input inverter, thick: the input sits at vdd, the 1.8 V rating} 260 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MNI L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 220 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input inverter, thick: the input sits at vdd, the 1.8 V rating} 260 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MPA L=1 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l9 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 620 -70 0 0 {name=l10 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 580 -100 0 0 {name=l11 sig_type=std_logic lab=shifted}
C {lab_pin.sym} 620 -100 0 0 {name=l12 sig_type=std_logic lab=vddh}
T {weak pull-up, loses to MNA} 660 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MNA L=0.5 W=8 nf=2 ad=2 as=4 pd=9 ps=18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l13 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 620 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l15 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {wins at 1.62 V gate drive} 660 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MPB L=1 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l17 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1020 -70 0 0 {name=l18 sig_type=std_logic lab=shifted}
C {lab_pin.sym} 980 -100 0 0 {name=l19 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 1020 -100 0 0 {name=l20 sig_type=std_logic lab=vddh}
T {weak pull-up, loses to MNB} 1060 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MNB L=0.5 W=8 nf=2 ad=2 as=4 pd=9 ps=18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l21 sig_type=std_logic lab=shifted}
C {lab_pin.sym} 1020 130 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l23 sig_type=std_logic lab=inverted}
C {lab_pin.sym} 1020 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wins at 1.62 V gate drive} 1060 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MPO L=0.5 W=12 nf=2 ad=3 as=6 pd=13 ps=26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l25 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1420 -70 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 -100 0 0 {name=l27 sig_type=std_logic lab=delayed_b}
C {lab_pin.sym} 1420 -100 0 0 {name=l28 sig_type=std_logic lab=vddh}
T {under 1 kOhm, below gate resistors} 1460 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MNO L=0.5 W=6 nf=2 ad=1.5 as=3 pd=7 ps=14 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 130 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l31 sig_type=std_logic lab=delayed_b}
C {lab_pin.sym} 1420 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {under 1 kOhm, below gate resistors} 1460 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C_WS model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l33 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 600 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire load estimate} 660 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C_WT model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l35 sig_type=std_logic lab=shifted}
C {lab_pin.sym} 1000 430 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1.3 pF: at power-up with vddh first, shifted stays low against C_DLY on shifted_b, so the shunt starts on} 1060 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C_WO model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1400 430 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire load estimate, route to switch} 1460 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MPH L=0.5 W=24 nf=4 ad=6 as=9 pd=26 ps=39 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l39 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1820 -70 0 0 {name=l40 sig_type=std_logic lab=bias_drive}
C {lab_pin.sym} 1780 -100 0 0 {name=l41 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 1820 -100 0 0 {name=l42 sig_type=std_logic lab=vddh}
T {bias supply in TX} 1860 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MNH L=0.5 W=6 nf=2 ad=1.5 as=3 pd=7 ps=14 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l43 sig_type=std_logic lab=bias_drive}
C {lab_pin.sym} 1820 130 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l45 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 1820 100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bias to 0 V in RX and power-down} 1860 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -100 0 0 {name=R_T W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -130 0 0 {name=l47 sig_type=std_logic lab=bias_drive}
C {lab_pin.sym} 2200 -70 0 0 {name=l48 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2180 -100 0 0 {name=l49 sig_type=std_logic lab=vss}
T {divider top, sets the bias near 0.8 vddh} 2260 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2200 100 0 0 {name=R_L W=0.69 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 70 0 0 {name=l50 sig_type=std_logic lab=bias}
C {lab_pin.sym} 2200 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 100 0 0 {name=l52 sig_type=std_logic lab=vss}
T {divider bottom, 0.8 mA in TX; with R_T it charges the shunt's 22 pF in about 15 ns} 2260 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R_DLY W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l57 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 600 830 0 0 {name=l58 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 580 800 0 0 {name=l59 sig_type=std_logic lab=vss}
T {46 kOhm with C_DLY, about 35 ns} 660 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C_DLY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l60 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 900 830 0 0 {name=l61 sig_type=std_logic lab=vss}
T {1 pF} 960 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 700 0 0 {name=MPX L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l62 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1220 730 0 0 {name=l63 sig_type=std_logic lab=delayed_b}
C {lab_pin.sym} 1180 700 0 0 {name=l64 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1220 700 0 0 {name=l65 sig_type=std_logic lab=vddh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=MNX L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l66 sig_type=std_logic lab=delayed_b}
C {lab_pin.sym} 1220 930 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l68 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1220 900 0 0 {name=l69 sig_type=std_logic lab=vss}
T {The shunt's gate falls about 35 ns after its bias rises. Until then the channel carries the bias onto C_SD,} 1280 740 0 0 0.25 0.25 {}
T {so R_SD need only trim the drain, and can stay large for TX loss.} 1280 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C_BY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l90 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1800 430 0 0 {name=l91 sig_type=std_logic lab=vss}
T {1 pF output bypass: the switch gate's RF through its gate resistor stays within the supplies} 1860 440 0 0 0.25 0.25 {}
