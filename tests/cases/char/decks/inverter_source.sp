* Made-up inverter: a controlled source behind 1 kohm, no transistors
.subckt inv_x1 A VGND VNB VPB VPWR Y
Bdrive drive VGND V=V(VPWR)-V(A)
Rdrive drive Y 1k
.ends
