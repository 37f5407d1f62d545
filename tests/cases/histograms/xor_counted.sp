* xor_counted: inverters on A and B, then X = !(A & B | A_n & B_n)
.subckt xor_counted A B VGND VNB VPB VPWR X

* input inverters
XNAI VGND A a_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPAI VPWR A a_n VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XNBI VGND B b_n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPBI VPWR B b_n VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* AOI22 onto X
XNA X A n_ab VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB n_ab B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNAN X a_n n_nn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNBN n_nn b_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA VPWR A p_mid VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPB VPWR B p_mid VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPAN p_mid a_n X VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPBN p_mid b_n X VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
