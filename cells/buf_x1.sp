* buf_x1: devices of sky130_fd_sc_hd__buf_1 with the standard-Vt pfet
.subckt buf_x1 A VGND VNB VPB VPWR X

* input stage, A to a_n
XN0 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP0 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15

* output stage, a_n to X
XN1 VGND a_n X VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 VPWR a_n X VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ends
