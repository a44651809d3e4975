v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=in}
C {opin.sym} 0 -360 0 0 {name=p2 lab=out}
C {iopin.sym} 0 -320 0 0 {name=p3 lab=src}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vddl}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=vbias}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=vcascode}
C {ipin.sym} 0 -80 0 0 {name=p9 lab=bias_en}
C {ipin.sym} 0 -40 0 0 {name=p10 lab=vcasc}
T {Inductively degenerated cascode LNA} -20 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C_C model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 300 30 0 0 {name=l2 sig_type=std_logic lab=gate}
T {2 pF, series part of the match} 350 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R_B W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l3 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 700 30 0 0 {name=l4 sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=vss}
T {10 kOhm, quiet bias feed} 750 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M1 L=0.15 W=384 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l6 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1080 0 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1120 30 0 0 {name=l8 sig_type=std_logic lab=src}
C {lab_pin.sym} 1120 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {4 um fingers, Cgs sets the match} 1150 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M2 L=0.5 W=768 nf=192 ad=192 as=194 pd=864 ps=873 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l11 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1520 30 0 0 {name=l12 sig_type=std_logic lab=middle}
C {lab_pin.sym} 1520 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {thick oxide, takes the output swing} 1550 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M_R L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l53 sig_type=std_logic lab=replica_middle}
C {lab_pin.sym} 1880 0 0 0 {name=l54 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1920 30 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {replica of M1 over 24, same fingers, drawn between M1 halves} 1950 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 300 0 0 {name=M_RC L=0.5 W=36 nf=9 ad=10 as=10 pd=45 ps=45 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l57 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1880 300 0 0 {name=l58 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1920 330 0 0 {name=l59 sig_type=std_logic lab=replica_middle}
C {lab_pin.sym} 1920 300 0 0 {name=l60 sig_type=std_logic lab=vss}
T {M2 over 24 and a finger more, for M2 DIBL at its higher drain voltage} 1950 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R_CG W=0.69 L=9.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l14 sig_type=std_logic lab=vcascode}
C {lab_pin.sym} 300 330 0 0 {name=l15 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 280 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {5 kOhm feed from the bias} 350 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=C_CG model=cap_mim_m3_1 W=44.6 L=44.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l17 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 700 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {4 pF, cascode gate AC ground} 750 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=C_T model=cap_mim_m3_1 W=13.4 L=13.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1100 330 0 0 {name=l20 sig_type=std_logic lab=tune}
T {tunes Ld with the load} 1150 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1500 300 0 0 {name=R_T W=57.3 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 270 0 0 {name=l21 sig_type=std_logic lab=tune}
C {lab_pin.sym} 1500 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {10 Ohm, damps out above band} 1550 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R_L W=11.46 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 570 0 0 {name=l24 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 300 630 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {180 Ohm, output Q near 2} 350 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 600 0 0 {name=M_H1 L=0.5 W=500 nf=100 ad=125 as=127.5 pd=550 ps=561 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 600 0 0 {name=l28 sig_type=std_logic lab=header}
C {lab_pin.sym} 720 630 0 0 {name=l29 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 720 600 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {header half, 140 mV drop at tt} 750 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 600 0 0 {name=M_H2 L=0.5 W=500 nf=100 ad=125 as=127.5 pd=550 ps=561 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 600 0 0 {name=l32 sig_type=std_logic lab=header}
C {lab_pin.sym} 1120 630 0 0 {name=l33 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1120 600 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {header half, 140 mV drop at tt} 1150 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=M_HP L=1 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l36 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1520 630 0 0 {name=l37 sig_type=std_logic lab=header}
C {lab_pin.sym} 1520 600 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {header off in power-down, slowly} 1550 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=M_HN L=1 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l39 sig_type=std_logic lab=header}
C {lab_pin.sym} 280 900 0 0 {name=l40 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 320 930 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l42 sig_type=std_logic lab=vss}
T {weak: C_DL charges in 30 to 80 ns} 350 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=C_DL model=cap_mim_m3_1 W=99.85 L=99.85 MF=6 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l43 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 700 930 0 0 {name=l44 sig_type=std_logic lab=vss}
T {120 pF, return for Ld and ripple} 750 950 0 0 0.25 0.25 {}
