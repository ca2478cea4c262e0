* A made-up dlxtp_1 in the form of Magic's ext2spice output

.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 a_27_47# GATE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69
+ w=0.42 l=0.15
X1 Q a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
C0 a_27_47# Q 0.00171f
C1 D GATE 0
C2 VGND a_27_47# 0.25704f $ **FLOATING
.ends
