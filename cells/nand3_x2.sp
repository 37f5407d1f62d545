* nand3_x2: devices of sky130_fd_sc_hd__nand3_2 with the standard-Vt pfet
.subckt nand3_x2 A B C VGND VNB VPB VPWR Y

* pull-down stack Y, A, n_ab, B, n_bc, C, VGND
XNA0 Y A n_ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA1 n_ab A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB0 n_ab B n_bc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1 n_bc B n_ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC0 n_bc C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNC1 VGND C n_bc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-up
XPA0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPA1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB0 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC0 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC1 VPWR C Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
