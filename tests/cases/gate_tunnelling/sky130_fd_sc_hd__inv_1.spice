* sky130_fd_sc_hd__inv_1 on gate tunnelling cards, a deck written for the leakage split test
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB tunnel_nfet ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB tunnel_pfet ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends sky130_fd_sc_hd__inv_1
