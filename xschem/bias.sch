v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=iref}
C {opin.sym} 0 -360 0 0 {name=p2 lab=vbias}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vss}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=bias_en}
T {Bias mirror for the LNA} -20 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M_NR L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=reference_source}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {long L for matching} 350 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M_ENR L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=reference_source}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {cuts iref, 10 mV drop} 750 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M_NM L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1120 30 0 0 {name=l11 sig_type=std_logic lab=copy_source}
C {lab_pin.sym} 1120 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1:1 copy of iref} 1150 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M_ENM L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=copy_source}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches M_ENR} 1550 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M_PD L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 330 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {long L for matching} 350 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M_PM L=1 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 330 0 0 {name=l23 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 720 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {8 x iref into the replica} 750 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M_R L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1080 300 0 0 {name=l26 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1120 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M1 over 24, same fingers} 1150 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=C_F model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l29 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1500 330 0 0 {name=l30 sig_type=std_logic lab=vss}
T {5 pF, filter, 3 ns} 1550 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M_OP L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l32 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 320 630 0 0 {name=l33 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 320 600 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {enable inverter} 350 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M_ON L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l35 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 680 600 0 0 {name=l36 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 720 630 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {enable inverter} 750 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M_PU L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l40 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1120 630 0 0 {name=l41 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1120 600 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {mirror off in power-down} 1150 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M_VP L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l43 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1480 600 0 0 {name=l44 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1520 630 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {LNA gate to 0 V when off} 1550 650 0 0 0.25 0.25 {}
