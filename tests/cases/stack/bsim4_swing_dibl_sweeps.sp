* Subthreshold sweeps of the BSIM4 swing and DIBL cards
.include bsim4_swing_dibl.lib
.temp 27

* Bias the NMOS with its source at ground
vgsn gn 0 0
vdsn dn 0 1.8
vsbn 0 bn 0
M1 dn gn 0 bn nswing w=1u l=1u

* Bias the PMOS from VDD, with every source voltage in the NMOS sense
vddp sp 0 1.8
vgsp sp gp 0
vdsp sp dp 1.8
vsbp bp sp 0
M2 dp gp sp bp pswing w=1u l=1u

.control
set num_threads=1
set numdgt=10
set width=200
* Read id rather than the drain supply current, which also carries gmin across the drain junction.
save @m1[id] @m1[vth] @m2[id] @m2[vth]

* Sweep Vgs at Vds = VDD
dc vgsn -0.1 0.2 0.01
echo "nmos vgs"
print @m1[id] @m1[vth]
dc vgsp -0.1 0.2 0.01
echo "pmos vgs"
print @m2[id] @m2[vth]

* Sweep Vds at Vgs = 0
dc vdsn 0.1 1.8 0.05
echo "nmos vds"
print @m1[id] @m1[vth]
dc vdsp 0.1 1.8 0.05
echo "pmos vds"
print @m2[id] @m2[vth]

* Sweep Vsb at Vgs = 0 and Vds = VDD
dc vsbn 0 0.2 0.01
echo "nmos vsb"
print @m1[id] @m1[vth]
dc vsbp 0 0.2 0.01
echo "pmos vsb"
print @m2[id] @m2[vth]
.endc

.end
