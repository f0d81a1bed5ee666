* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.64 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A VGND 4.768e-17
Cw1 A VNB 1.3301e-16
Cw2 A VPB 4.506e-17
Cw3 A VPWR 4.571e-17
Cw4 A Y 4.76e-17
Cw5 VGND VNB 2.4421e-16
Cw6 VGND VPB 1.319e-17
Cw7 VGND VPWR 3.401e-17
Cw8 VGND Y 9.986e-17
Cw9 VNB VPB 3.3898e-16
Cw10 VNB VPWR 2.0582e-16
Cw11 VNB Y 9.61e-17
Cw12 VPB VPWR 6.649e-17
Cw13 VPB Y 1.774e-17
Cw14 VPWR Y 1.2759e-16
.ends sky130_fd_sc_hd__inv_1
