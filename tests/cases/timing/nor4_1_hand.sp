* nor4_1 A to Y rising by hand at the first index entry: B, C and D low, index slew 10 ps, load 0.5 fF
* Run on the reduced tt section by "nor4_1 A to Y rising starts from the operating point like its hand deck"
* in tests/unit/test_timing_hand.cpp, beside nor4_1_hold.sp.
* A stands at 1.8 V in the operating point and falls once. The ramp's 0 to 100% time is the slew over the
* 20 to 80% span, 10 ps / 0.6 = 16.66667 ps.
.lib '$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice' tt
.include '../../fixtures/extracted/sky130_fd_sc_hd__nor4_1.spice'
.temp 25

xcell a b c d vgnd vnb vpb vpwr y sky130_fd_sc_hd__nor4_1
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vb b 0 0
vc c 0 0
vd d 0 0
va a 0 pwl(0 1.8 100p 1.8 116.66667p 0)
cload y 0 0.5f

.control
option reltol=1e-5 abstol=1e-12 gmin=1e-15
tran 0.1p 2.1n 0 0.5p

* Y rises after A falls
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1

* Y low before the edge and settled near the end
meas tran y_start find v(y) at=100p
meas tran y_end find v(y) at=2.05n
set numdgt=10
print rise_delay rise_transition y_start y_end
.endc
.end
