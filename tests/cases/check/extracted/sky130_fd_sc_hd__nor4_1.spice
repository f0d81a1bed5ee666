* sky130_fd_sc_hd__nor4_1, extracted by Magic
.subckt sky130_fd_sc_hd__nor4_1 A B C D VGND VNB VPB VPWR Y
X0 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08937 ps=0.925 w=0.65 l=0.15
X1 a_191_297 C a_109_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.19 pd=1.38 as=0.13 ps=1.26 w=1 l=0.15
X2 VPWR A a_297_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X3 VGND C Y VNB sky130_fd_pr__nfet_01v8 ad=0.08937 pd=0.925 as=0.11863 ps=1.015 w=0.65 l=0.15
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 a_297_297 B a_191_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.19 ps=1.38 w=1 l=0.15
X6 a_109_297 D Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.13 pd=1.26 as=0.26 ps=2.52 w=1 l=0.15
X7 Y D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.11863 pd=1.015 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 1.1021e-16
Cw1 A C 2.68e-18
Cw2 A VGND 5.255e-17
Cw3 A VNB 1.4124e-16
Cw4 A VPB 4.097e-17
Cw5 A VPWR 5.124e-17
Cw6 A Y 1.901e-17
Cw7 B C 1.7284e-16
Cw8 B VGND 1.91e-17
Cw9 B VNB 6.02e-17
Cw10 B VPB 3.294e-17
Cw11 B VPWR 8.878e-17
Cw12 B Y 4.244e-17
Cw13 B a_191_297 2.43e-18
Cw14 B a_297_297 1.324e-17
Cw15 C D 5.234e-17
Cw16 C VGND 1.865e-17
Cw17 C VNB 5.778e-17
Cw18 C VPB 2.989e-17
Cw19 C VPWR 5.09e-17
Cw20 C Y 1.2762e-16
Cw21 C a_109_297 6.2e-18
Cw22 C a_191_297 1.949e-17
Cw23 D VGND 4.711e-17
Cw24 D VNB 1.2511e-16
Cw25 D VPB 3.755e-17
Cw26 D VPWR 1.279e-17
Cw27 D Y 1.0759e-16
Cw28 VGND VNB 3.1947e-16
Cw29 VGND VPB 4.8e-18
Cw30 VGND VPWR 4.921e-17
Cw31 VGND Y 1.5645e-16
Cw32 VGND a_109_297 1.81e-18
Cw33 VNB VPB 5.1617e-16
Cw34 VNB VPWR 2.6723e-16
Cw35 VNB Y 5.941e-17
Cw36 VPB VPWR 6.07e-17
Cw37 VPB Y 1.265e-17
Cw38 VPWR Y 5.635e-17
Cw39 VPWR a_109_297 9.14e-18
Cw40 VPWR a_191_297 5.08e-18
Cw41 VPWR a_297_297 3.94e-18
Cw42 Y a_109_297 1.222e-17
Cw43 Y a_191_297 1.42e-18
.ends sky130_fd_sc_hd__nor4_1
