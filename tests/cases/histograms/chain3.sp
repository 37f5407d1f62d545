* chain3: three inverters in a row
.subckt chain3 A VGND VNB VPB VPWR Y
XN1 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 VGND n1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 VPWR n1 n2 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN3 VGND n2 Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 VPWR n2 Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
