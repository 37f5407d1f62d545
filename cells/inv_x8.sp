* inv_x8: devices of sky130_fd_sc_hd__inv_8 with the standard-Vt pfet
.subckt inv_x8 A VGND VNB VPB VPWR Y

* pull-down, eight fingers
XN0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pull-up, eight fingers
XP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP6 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
