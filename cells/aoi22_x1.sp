* aoi22_x1: devices of sky130_fd_sc_hd__a22oi_1 with the standard-Vt pfet
.subckt aoi22_x1 A1 A2 B1 B2 VGND VNB VPB VPWR Y

* pull-down stacks Y, A1, n_a, A2, VGND and Y, B1, n_b, B2, VGND
XNA1 Y A1 n_a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNA2 n_a A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB1 n_b B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB2 VGND B2 n_b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-up, A1 and A2 in parallel to n_p, then B1 and B2 in parallel to Y
XPA1 VPWR A1 n_p VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPA2 n_p A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB1 n_p B1 Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB2 Y B2 n_p VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
