* Gate tunnelling BSIM4 cards, a deck written for the leakage split test

.lib tt

* Cards with channel, overlap and bulk tunnelling on a 1.6 nm oxide
* aigc, aigbinv, aigbacc and aigsd are raised above their defaults, so the gate current stays under 1 nA at 1.8 V.
* dlcig gives the overlaps a tunnelling length, because it defaults to lint, which is zero here.
.model tunnel_nmos nmos level=54 version=4.5 toxe=1.6e-9 toxp=1.6e-9 toxm=1.6e-9 vth0=0.45
+ igcmod=1 igbmod=1 aigc=0.017 aigbinv=0.017 aigbacc=0.017 aigsd=0.017 dlcig=1e-8
.model tunnel_pmos pmos level=54 version=4.5 toxe=1.6e-9 toxp=1.6e-9 toxm=1.6e-9 vth0=-0.45
+ igcmod=1 igbmod=1 aigc=0.017 aigbinv=0.017 aigbacc=0.017 aigsd=0.017 dlcig=1e-8

* Devices sized in microns, as the cell netlist gives them
.subckt tunnel_nfet d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
mtunnel_nfet d g s b tunnel_nmos w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends tunnel_nfet

.subckt tunnel_pfet d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
mtunnel_pfet d g s b tunnel_pmos w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends tunnel_pfet

.endl tt
