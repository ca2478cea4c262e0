* Made-up cells in the form signoff writes for parasitics = "c"
* sky130_fd_sc_hd__dfrtp_4
.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_27_47 CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 a_27_47 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X2 a_805_47 a_761_289 a_639_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1401 ps=1.1 w=0.42 l=0.15
X3 a_1108_47 a_27_47 a_761_289 VNB sky130_fd_pr__special_nfet_01v8
+ ad=0.0711 pd=0.755 as=0.0999 ps=0.985 w=0.36 l=0.15
X4 Q a_1283_21 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 Q a_1283_21 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 VGND RESET_B a_805_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1346 pd=1.15 as=0.0441 ps=0.63 w=0.42 l=0.15
X7 Q a_1283_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
Cw0 CLK VGND 1.721e-17
Cw1 CLK VNB 1.6209e-16
Cw2 CLK a_27_47 2.3695e-16
Cw3 D VPB 1.3812e-16
Cw4 VGND a_27_47 2.5704e-16
Cw5 a_543_47 a_805_47 1.71e-18
Cw6 Q VGND 2.9563e-16
Cw7 a_1108_47 a_761_289 6.3e-17
.ends sky130_fd_sc_hd__dfrtp_4

* sky130_fd_sc_hd__dlclkp_1
.subckt sky130_fd_sc_hd__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
X0 GCLK a_83_21 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 GCLK a_83_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
Cw0 CLK VGND 2.1e-17
Cw1 GCLK VPWR 8.8e-17
.ends sky130_fd_sc_hd__dlclkp_1
