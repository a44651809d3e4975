v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=iref}
C {opin.sym} 0 -360 0 0 {name=p2 lab=vbias}
C {opin.sym} 0 -320 0 0 {name=p3 lab=vcascode}
C {iopin.sym} 0 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 -240 0 0 {name=p5 lab=vddh}
C {iopin.sym} 0 -200 0 0 {name=p6 lab=vss}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=bias_en}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=lna_en}
C {opin.sym} 0 -80 0 0 {name=p9 lab=vcasc}
T {Cascode mirror bias for the LNA} -20 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M_NR L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=reference_source}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {iref diode, long L for matching} 350 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=M_ENR L=0.5 W=16 nf=4 ad=4 as=6 pd=18 ps=27 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=reference_source}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 720 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {cuts iref, thick for the enable level} 750 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M_NM L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1120 30 0 0 {name=l11 sig_type=std_logic lab=copy_source}
C {lab_pin.sym} 1120 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1:1 copy of iref, long L} 1150 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M_ENM L=0.5 W=16 nf=4 ad=4 as=6 pd=18 ps=27 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 sig_type=std_logic lab=copy_source}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1520 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches M_ENR} 1550 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M_PDS L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 320 330 0 0 {name=l19 sig_type=std_logic lab=diode_supply}
C {lab_pin.sym} 320 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {enable switch, 25 uA a finger} 350 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=M_PD L=2 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l21 sig_type=std_logic lab=diode_supply}
C {lab_pin.sym} 680 300 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 330 0 0 {name=l23 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {low Vt for headroom at 1.62 V, long L} 750 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M_PMS L=0.25 W=60 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l26 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1120 330 0 0 {name=l27 sig_type=std_logic lab=replica_supply}
C {lab_pin.sym} 1120 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {25 uA a finger, as M_PDS} 1150 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=M_PM L=2 W=480 nf=60 ad=69.6 as=71.92 pd=497.4 ps=514 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l29 sig_type=std_logic lab=replica_supply}
C {lab_pin.sym} 1480 300 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1520 330 0 0 {name=l31 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1520 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {7.5 x iref into the replica} 1550 350 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=C_F model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l41 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1100 630 0 0 {name=l42 sig_type=std_logic lab=vss}
T {5 pF, filters vbias} 1150 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M_NC L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l43 sig_type=std_logic lab=cascode_copy}
C {lab_pin.sym} 1480 600 0 0 {name=l44 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1520 630 0 0 {name=l45 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} 1520 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {1:1 copy of iref, as M_NM} 1550 650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=M_ENC L=0.5 W=16 nf=4 ad=4 as=6 pd=18 ps=27 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l47 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} 280 900 0 0 {name=l48 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 320 930 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matches M_ENR} 350 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 900 0 0 {name=M_KC L=0.5 W=8 nf=2 ad=2 as=4 pd=9 ps=18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l51 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 680 900 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 930 0 0 {name=l53 sig_type=std_logic lab=cascode_copy}
C {lab_pin.sym} 720 900 0 0 {name=l54 sig_type=std_logic lab=vss}
T {keeps vddh off M_NC} 750 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 900 0 0 {name=M_PCD L=1 W=10 nf=2 ad=2.5 as=5 pd=11 ps=22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l55 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1080 900 0 0 {name=l56 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1120 930 0 0 {name=l57 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1120 900 0 0 {name=l58 sig_type=std_logic lab=vddh}
T {thick diode on vddh} 1150 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 900 0 0 {name=M_PC L=1 W=20 nf=4 ad=5 as=7.5 pd=22 ps=33 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l59 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1480 900 0 0 {name=l60 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1520 930 0 0 {name=l61 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1520 900 0 0 {name=l62 sig_type=std_logic lab=vddh}
T {2 x iref, above vdd for M2's gate} 1550 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1200 0 0 {name=M_CT L=0.5 W=8 nf=2 ad=2 as=4 pd=9 ps=18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l63 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 280 1200 0 0 {name=l64 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 320 1230 0 0 {name=l65 sig_type=std_logic lab=step}
C {lab_pin.sym} 320 1200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {two M2 fingers at M2 density} 350 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 1200 0 0 {name=R_CB W=0.69 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1170 0 0 {name=l67 sig_type=std_logic lab=step}
C {lab_pin.sym} 700 1230 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1200 0 0 {name=l69 sig_type=std_logic lab=vss}
T {4.5 kOhm, M1 drain near 0.45 V} 750 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1200 0 0 {name=M_NL L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l70 sig_type=std_logic lab=lna_copy}
C {lab_pin.sym} 1080 1200 0 0 {name=l71 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1120 1230 0 0 {name=l72 sig_type=std_logic lab=lna_source}
C {lab_pin.sym} 1120 1200 0 0 {name=l73 sig_type=std_logic lab=vss}
T {as M_NC} 1150 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1200 0 0 {name=M_ENL L=0.5 W=16 nf=4 ad=4 as=6 pd=18 ps=27 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l74 sig_type=std_logic lab=lna_source}
C {lab_pin.sym} 1480 1200 0 0 {name=l75 sig_type=std_logic lab=lna_en}
C {lab_pin.sym} 1520 1230 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l77 sig_type=std_logic lab=vss}
T {cuts the LNA copy, as M_ENR} 1550 1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1500 0 0 {name=M_KL L=0.5 W=8 nf=2 ad=2 as=4 pd=9 ps=18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l78 sig_type=std_logic lab=lna_gate}
C {lab_pin.sym} 280 1500 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1530 0 0 {name=l80 sig_type=std_logic lab=lna_copy}
C {lab_pin.sym} 320 1500 0 0 {name=l81 sig_type=std_logic lab=vss}
T {as M_KC} 350 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 1500 0 0 {name=M_PLD L=1 W=10 nf=2 ad=2.5 as=5 pd=11 ps=22 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l82 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 680 1500 0 0 {name=l83 sig_type=std_logic lab=lna_gate}
C {lab_pin.sym} 720 1530 0 0 {name=l84 sig_type=std_logic lab=lna_gate}
C {lab_pin.sym} 720 1500 0 0 {name=l85 sig_type=std_logic lab=vddh}
T {as M_PCD} 750 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1500 0 0 {name=M_PL L=1 W=20 nf=4 ad=5 as=7.5 pd=22 ps=33 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 0 {name=l86 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1080 1500 0 0 {name=l87 sig_type=std_logic lab=lna_gate}
C {lab_pin.sym} 1120 1530 0 0 {name=l88 sig_type=std_logic lab=vcascode}
C {lab_pin.sym} 1120 1500 0 0 {name=l89 sig_type=std_logic lab=vddh}
T {as M_PC, feeds M2 gate} 1150 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1500 0 0 {name=M_LT L=0.5 W=8 nf=2 ad=2 as=4 pd=9 ps=18 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l90 sig_type=std_logic lab=vcascode}
C {lab_pin.sym} 1480 1500 0 0 {name=l91 sig_type=std_logic lab=vcascode}
C {lab_pin.sym} 1520 1530 0 0 {name=l92 sig_type=std_logic lab=lna_step}
C {lab_pin.sym} 1520 1500 0 0 {name=l93 sig_type=std_logic lab=vss}
T {as M_CT} 1550 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=R_LB W=0.69 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1770 0 0 {name=l94 sig_type=std_logic lab=lna_step}
C {lab_pin.sym} 300 1830 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l96 sig_type=std_logic lab=vss}
T {as R_CB} 350 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 1800 0 0 {name=M_LD L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l97 sig_type=std_logic lab=vcascode}
C {lab_pin.sym} 680 1800 0 0 {name=l98 sig_type=std_logic lab=lna_off}
C {lab_pin.sym} 720 1830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {cascode gate low when off} 750 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1800 0 0 {name=M_OP L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1800 0 0 {name=l102 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1120 1830 0 0 {name=l103 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1120 1800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {enable inverter} 1150 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1800 0 0 {name=M_ON L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l105 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1480 1800 0 0 {name=l106 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1520 1830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {enable inverter} 1550 1850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2100 0 0 {name=M_IP L=0.5 W=2 nf=1 ad=1 as=1 pd=5 ps=5 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 2100 0 0 {name=l110 sig_type=std_logic lab=lna_en}
C {lab_pin.sym} 320 2130 0 0 {name=l111 sig_type=std_logic lab=lna_off}
C {lab_pin.sym} 320 2100 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {lna_en inverter} 350 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 2100 0 0 {name=M_IN L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l113 sig_type=std_logic lab=lna_off}
C {lab_pin.sym} 680 2100 0 0 {name=l114 sig_type=std_logic lab=lna_en}
C {lab_pin.sym} 720 2130 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2100 0 0 {name=l116 sig_type=std_logic lab=vss}
T {lna_en inverter} 750 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2100 0 0 {name=M_PU L=0.5 W=1 nf=1 ad=0.5 as=0.5 pd=3 ps=3 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 2100 0 0 {name=l118 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1120 2130 0 0 {name=l119 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1120 2100 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {mirror off in power-down} 1150 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=M_VP L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l121 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1480 2100 0 0 {name=l122 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1520 2130 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2100 0 0 {name=l124 sig_type=std_logic lab=vss}
T {LNA gate to 0 V when off} 1550 2150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=M_VC L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l125 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 280 2400 0 0 {name=l126 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 320 2430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {cascode bias to 0 V when off} 350 2450 0 0 0.25 0.25 {}
