* xor2_x1: devices of sky130_fd_sc_hd__xor2_1 with the standard-Vt pfet
.subckt xor2_x1 A B VGND VNB VPB VPWR X

* NOR of A and B onto n_nor
XNA n_nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB VGND B n_nor VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB n_nor B p_nor VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPA p_nor A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* AOI onto X, X = !(n_nor | (A & B))
XNN X n_nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 n_and B X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 VGND A n_and VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2 p_or B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPA2 VPWR A p_or VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPN p_or n_nor X VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
