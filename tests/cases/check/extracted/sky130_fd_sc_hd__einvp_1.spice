* sky130_fd_sc_hd__einvp_1, extracted by Magic
.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
X0 a_276_297 a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1825 pd=1.365 as=0.32075 ps=1.685 w=1 l=0.15
X1 Z A a_204_47 VNB sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.84 as=0.23562 ps=1.375 w=0.65 l=0.15
X2 VPWR TE a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.32075 pd=1.685 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 Z A a_276_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.1825 ps=1.365 w=1 l=0.15
X4 a_204_47 TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.23562 pd=1.375 as=0.097 ps=0.975 w=0.65 l=0.15
X5 VGND TE a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.097 pd=0.975 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 A TE 5.66e-18
Cw1 A VGND 1.154e-17
Cw2 A VNB 1.4089e-16
Cw3 A VPB 4.48e-17
Cw4 A VPWR 1.187e-17
Cw5 A Z 1.7151e-16
Cw6 A a_27_47 3.527e-17
Cw7 TE VGND 3.203e-17
Cw8 TE VNB 2.3837e-16
Cw9 TE VPB 1.2008e-16
Cw10 TE VPWR 2.085e-17
Cw11 TE Z 2.29e-18
Cw12 TE a_27_47 2.2558e-16
Cw13 VGND VNB 2.9363e-16
Cw14 VGND VPB 5.6e-18
Cw15 VGND VPWR 4.727e-17
Cw16 VGND Z 9.799e-17
Cw17 VGND a_204_47 1.561e-17
Cw18 VGND a_276_297 2.46e-18
Cw19 VGND a_27_47 1.6449e-16
Cw20 VNB VPB 5.1617e-16
Cw21 VNB VPWR 2.4137e-16
Cw22 VNB Z 5.163e-17
Cw23 VNB a_27_47 1.1313e-16
Cw24 VPB VPWR 5.379e-17
Cw25 VPB Z 7.11e-18
Cw26 VPB a_27_47 4.968e-17
Cw27 VPWR Z 9.661e-17
Cw28 VPWR a_204_47 1.85e-18
Cw29 VPWR a_276_297 9.38e-18
Cw30 VPWR a_27_47 1.9422e-16
Cw31 Z a_204_47 9.65e-18
Cw32 Z a_276_297 1.234e-17
Cw33 Z a_27_47 1.2598e-16
Cw34 a_204_47 a_27_47 1.042e-17
Cw35 a_276_297 a_27_47 6.13e-18
.ends sky130_fd_sc_hd__einvp_1
