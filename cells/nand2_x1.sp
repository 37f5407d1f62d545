* nand2_x1: devices of sky130_fd_sc_hd__nand2_1 with the standard-Vt pfet
.subckt nand2_x1 A B VGND VNB VPB VPWR Y

* pull-down stack Y, A, n_ab, B, VGND
XNA Y A n_ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-up
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
