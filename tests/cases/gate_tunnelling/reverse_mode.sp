* Reverse-mode NMOS with gate tunnelling, a deck written for the leakage split test
* pigcd=2 makes the channel's gate current split unequally between its ends, and a low u0
* keeps the channel current near the gate current, so a swapped pairing moves the sum by about 2e-4.
.model tunnel_nmos_partition nmos level=54 version=4.5 toxe=1.6e-9 toxp=1.6e-9 toxm=1.6e-9 vth0=0.45
+ igcmod=1 igbmod=1 aigc=0.017 aigbinv=0.017 aigbacc=0.017 aigsd=0.017 dlcig=1e-8 pigcd=2 u0=1e-5
m1 d g s b tunnel_nmos_partition w=0.65e-6 l=0.15e-6 ad=0.17e-12 as=0.17e-12 pd=1.8e-6 ps=1.8e-6

* Source above drain, so the device conducts with vds below zero
vd d 0 0.05
vg g 0 1.8
vs s 0 0.75
vb b 0 0
.options gmin=1e-17 abstol=1e-18 reltol=1e-6
.end
