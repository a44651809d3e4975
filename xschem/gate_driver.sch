v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=in}
C {opin.sym} 0 -360 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vddh}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=vss}
T {Level shifter to vddh with output inverter} -20 -480 0 0 0.4 0.4 {}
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
C {lab_pin.sym} 1420 -70 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 -100 0 0 {name=l27 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 1420 -100 0 0 {name=l28 sig_type=std_logic lab=vddh}
T {under 1 kOhm, below gate resistors} 1460 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 100 0 0 {name=MNO L=0.5 W=6 nf=2 ad=1.5 as=3 pd=7 ps=14 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 130 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l31 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 1420 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {under 1 kOhm, below gate resistors} 1460 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C_HOLD_B model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l33 sig_type=std_logic lab=shifted_b}
C {lab_pin.sym} 600 430 0 0 {name=l34 sig_type=std_logic lab=vss}
T {latch hold: less of shifted's fall couples below vss} 660 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C_HOLD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l35 sig_type=std_logic lab=shifted}
C {lab_pin.sym} 1000 430 0 0 {name=l36 sig_type=std_logic lab=vss}
T {latch hold, as C_HOLD_B: shifted floats lower while vdd is absent} 1060 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C_BY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 1800 430 0 0 {name=l91 sig_type=std_logic lab=vss}
T {1 pF output bypass: the switch gate's RF through its gate resistor stays within the supplies} 1860 440 0 0 0.25 0.25 {}
