* dlxtp_1 with its port list lost

.subckt sky130_fd_sc_hd__dlxtp_1
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
