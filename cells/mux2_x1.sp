* mux2_x1: devices of sky130_fd_sc_hd__mux2_1 with the standard-Vt pfet
.subckt mux2_x1 A0 A1 S VGND VNB VPB VPWR X

* select inverter, S to s_n
XNS s_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS s_n S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* A0 branch onto x_n, passed while S is low
XNA0 x_n A0 n_a0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNSN n_a0 s_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA0 p_a0 A0 x_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPS0 VPWR S p_a0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* A1 branch onto x_n, passed while S is high
XNA1 n_a1 A1 x_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS1 VGND S n_a1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPA1 x_n A1 p_a1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPSN p_a1 s_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* output inverter, x_n to X
XNX X x_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX X x_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
