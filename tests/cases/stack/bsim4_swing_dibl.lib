* BSIM4 cards with set swing and DIBL

* Hand values for W = L = 1u (Leff = 1u) at 27 C, tnom 27
* Constants are those of the ngspice BSIM4 model.
*   k/q = 8.617087e-5 V/K, EPS0 = 8.85418e-12 F/m, EPSSI = 1.03594e-10 F/m, q = 1.60219e-19 C
*   vT = 8.617087e-5 * 300.15 = 0.0258642 V

* Swing
*   Coxe = 3.9 * 8.85418e-12 / 4e-9 = 8.63283e-3 F/m^2
*   n = 1 + cit / Coxe = 1 + 3.4531e-3 / 8.63283e-3 = 1.40000
*   S = n * vT * ln(10) = 1.4 * 0.0258642 * 2.302585 = 0.083376 V/decade

* DIBL
*   Eg0 = 1.16 - 7.02e-4 * 300.15^2 / (300.15 + 1108) = 1.115088 eV, so ni = 1.4500e10 cm^-3
*   phi = vT * ln(ndep / ni) + phin + 0.4 = 0.0258642 * 16.277160 + 0 + 0.4 = 0.820996 V
*   Xdep0 = sqrt(2 * EPSSI / (q * ndep * 1e6)) * sqrt(phi) = 8.72169e-8 * 0.906088 = 7.90262e-8 m
*   lt0 = sqrt(EPSSI / (3.9 * EPS0) * toxe * Xdep0) = sqrt(3.000003 * 4e-9 * 7.90262e-8) = 3.07947e-8 m
*   T0 = dsub * Leff / lt0 = 0.065 * 1e-6 / 3.07947e-8 = 2.110751
*   theta0vb0 = exp(T0) / (exp(T0) - 1)^2 = 8.254435 / 52.62683 = 0.156848
*   eta = eta0 * theta0vb0 = 0.5 * 0.156848 = 0.078424

* Body effect
* The body coefficient is not set exactly. The k1 term alone shifts Vth by
* 0.5 * (sqrt(phi + 0.2) - sqrt(phi)) = 0.05218 V at Vsb = 0.2 V, about 0.26 V/V.

* Unusual values
* Set voff to 0 because the default -0.08 V brings the Vgsteff smoothing closer to
* Vgs = 0.2 V and nearly doubles the bend of log(id) at the top of the Vgs range.
* Keep pclm positive because ngspice rejects pclm <= 0. At 1e-6 it changes id by less than 1e-6.
* Keep pscbe2 positive to avoid the range warning and raise pscbe1 instead, so the
* SCBE term stays at its cap below Vds = 1.8 V.
* Set delta to 0.001 because the default 0.01 bends log(id) by 0.007 decade near Vds = 0.1 V.
* Give the version, which is the ngspice default, to avoid the missing version warning.

.model nswing nmos level=54 version=4.8.3
+ tnom=27 mobmod=0 capmod=2 rdsmod=0 igcmod=0 igbmod=0 gidlmod=0
+ toxe=4e-9 toxp=4e-9 toxm=4e-9 toxref=4e-9 dtox=0 epsrox=3.9
+ ndep=1.7e17 ngate=0 phin=0 xj=1.5e-7 lint=0 wint=0
+ vth0=0.6 k1=0.5 k2=0 k3=0 k3b=0 w0=2.5e-6 lpe0=0 lpeb=0
+ dvt0=0 dvt1=0.53 dvt2=0 dvt0w=0
+ voff=0 voffl=0 minv=0
+ nfactor=0 cdsc=0 cdscb=0 cdscd=0 cit=3.4531e-3
+ eta0=0.5 etab=0 dsub=0.065
+ dvtp0=0 dvtp1=0 dvtp2=0 dvtp3=0 dvtp4=0 dvtp5=0
+ pclm=1e-6 pdiblc1=0 pdiblc2=0 pdiblcb=0 pvag=0 fprout=0
+ pdits=0 pditsd=0 pditsl=0 pscbe1=1e11 pscbe2=1e-5
+ u0=0.04 ua=0 ub=0 uc=0 ud=0 vsat=8e4 a0=1 ags=0 a1=0 a2=1 b0=0 b1=0 keta=0 delta=0.001
+ rdsw=0 rdswmin=0 prwg=0 prwb=0
+ alpha0=0 alpha1=0 agidl=0 agisl=0

.model pswing pmos level=54 version=4.8.3
+ tnom=27 mobmod=0 capmod=2 rdsmod=0 igcmod=0 igbmod=0 gidlmod=0
+ toxe=4e-9 toxp=4e-9 toxm=4e-9 toxref=4e-9 dtox=0 epsrox=3.9
+ ndep=1.7e17 ngate=0 phin=0 xj=1.5e-7 lint=0 wint=0
+ vth0=-0.6 k1=0.5 k2=0 k3=0 k3b=0 w0=2.5e-6 lpe0=0 lpeb=0
+ dvt0=0 dvt1=0.53 dvt2=0 dvt0w=0
+ voff=0 voffl=0 minv=0
+ nfactor=0 cdsc=0 cdscb=0 cdscd=0 cit=3.4531e-3
+ eta0=0.5 etab=0 dsub=0.065
+ dvtp0=0 dvtp1=0 dvtp2=0 dvtp3=0 dvtp4=0 dvtp5=0
+ pclm=1e-6 pdiblc1=0 pdiblc2=0 pdiblcb=0 pvag=0 fprout=0
+ pdits=0 pditsd=0 pditsl=0 pscbe1=1e11 pscbe2=1e-5
+ u0=0.01 ua=0 ub=0 uc=0 ud=0 vsat=8e4 a0=1 ags=0 a1=0 a2=1 b0=0 b1=0 keta=0 delta=0.001
+ rdsw=0 rdswmin=0 prwg=0 prwb=0
+ alpha0=0 alpha1=0 agidl=0 agisl=0
