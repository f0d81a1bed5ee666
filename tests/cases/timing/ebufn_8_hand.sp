* ebufn_8 A to Z by hand at the first index entry: TE_B low, index slew 10 ps, external load 0.4996 fF
* Run on the reduced tt section by "ebufn_8 A to Z at the first index entry equals a hand deck at the
* index less Z" in tests/unit/test_timing_hand.cpp, which also runs a copy with the whole written index as the load.
* The ramp's 0 to 100% time is the slew over the 20 to 80% span, 10 ps / 0.6 = 16.66667 ps.
* The kit's first index is 10.2496 fF and its Z 9.75 fF, so the external load is 10.2496 - 9.75 = 0.4996 fF.
.lib '$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice' tt
.include '../../fixtures/extracted/sky130_fd_sc_hd__ebufn_8.spice'
.temp 25

xcell a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_8
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vte te_b 0 0
va a 0 pwl(0 0 100p 0 116.66667p 1.8 1100p 1.8 1116.66667p 0)
cload z 0 0.4996f

.control
* abstol 1e-15 stops the transient at 1 fs on va's branch, so the deck takes 1e-12 A with the tighter reltol
option reltol=1e-5 abstol=1e-12 gmin=1e-15
tran 0.1p 2.2n 0 0.5p

* Z follows A up and down
meas tran rise_delay trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
meas tran fall_delay trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
meas tran rise_transition trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1
meas tran fall_transition trig v(z) val=1.44 fall=1 targ v(z) val=0.36 fall=1

* Z settled before each A edge and at the end
meas tran z_start find v(z) at=100p
meas tran z_high find v(z) at=1100p
meas tran z_end find v(z) at=2.2n
set numdgt=10
print rise_delay fall_delay rise_transition fall_transition z_start z_high z_end
.endc
.end
