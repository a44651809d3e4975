* test: cell SPICE in the kit's form, widths with the kit's suffixes (650000u is 0.65 um)
.subckt test_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt test_nand A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 mid A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XR0 VGND Y sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

.subckt test_tap VGND VPWR
.ends

.subckt test_unused A Y
X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=10u l=150000u
.ends
