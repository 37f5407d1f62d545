* hand: one inverter
.subckt hand A VGND VNB VPB VPWR Y
XN0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
