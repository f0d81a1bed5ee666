* sky130 nfet drain junction, default and drawn diffusion
.lib '$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice' tt
.options gmin=1e-17 abstol=1e-18 reltol=1e-5
.temp 25

* Drain at 1.8 V, gate, source and bulk at 0 V
vdrain drain 0 1.8
vgate gate 0 0
vsource source 0 0
vbulk bulk 0 0

* No diffusion given, so BSIM4 sizes each junction by default
X1 drain gate source bulk sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* Diffusion of nand3_1's top NMOS as extracted
X2 drain gate source bulk sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.10725 ps=0.98

.end
