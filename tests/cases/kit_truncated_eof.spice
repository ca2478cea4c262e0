* dlxtp_1 cut off before its .ends

.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 VGND D a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR D a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
