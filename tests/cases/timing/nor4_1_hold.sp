* nor4_1 A to Y by hand with A held high for 1 ns only: B, C and D low, index slew 10 ps, load 0.5 fF
* Run by "nor4_1 A to Y rising starts from the operating point like its hand deck" in
* tests/unit/test_timing_hand.cpp. A rises from the operating point at 100 ps and falls at 1100 ps, so Y's
* falling edge starts from the steady state and its rising edge from a stack that has not settled.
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
va a 0 pwl(0 0 100p 0 116.66667p 1.8 1100p 1.8 1116.66667p 0)
cload y 0 0.5f

.control
option reltol=1e-5 abstol=1e-12 gmin=1e-15
tran 0.1p 3.1n 0 0.5p

* Y falls after A rises and rises after A falls
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran rise_transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1

* Y high before the first edge, low before the second and high near the end
meas tran y_start find v(y) at=100p
meas tran y_low find v(y) at=1100p
meas tran y_end find v(y) at=3.05n
set numdgt=10
print fall_delay fall_transition rise_delay rise_transition y_start y_low y_end
.endc
.end
