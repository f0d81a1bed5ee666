* sky130 nfet alone at the bias of nand3_1's top NMOS with A low
.lib '$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice' tt

* Drain and source at the node voltages the bench solved
vdrain drain 0 DRAIN_VOLTS
vgate gate 0 0
vsource source 0 SOURCE_VOLTS
vbulk bulk 0 0

X3 drain gate source bulk sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.10725 ps=0.98

.control
option gmin=1e-17 abstol=1e-18 reltol=1e-5 itl1=1000 vntol=1e-6 chgtol=1e-14 temp=25
op
print vsource#branch vdrain#branch vgate#branch vbulk#branch
print @m.x3.msky130_fd_pr__nfet_01v8[id] @m.x3.msky130_fd_pr__nfet_01v8[ibs] @m.x3.msky130_fd_pr__nfet_01v8[ibd]
print @m.x3.msky130_fd_pr__nfet_01v8[igisl] @m.x3.msky130_fd_pr__nfet_01v8[igidl] @m.x3.msky130_fd_pr__nfet_01v8[igs]
print @m.x3.msky130_fd_pr__nfet_01v8[igcs] @m.x3.msky130_fd_pr__nfet_01v8[vds] @m.x3.msky130_fd_pr__nfet_01v8[vbs]
.endc

.end
