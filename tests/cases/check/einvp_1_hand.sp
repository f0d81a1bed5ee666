* einvp_1 A to Z hand deck: TE high, one A ramp up and down, index slew 53.1329 ps, external load 9.194688647 fF
* The ramp's 0 to 100% time is the slew over the 20 to 80% span, 53.1329 ps / 0.6 = 88.5548 ps.
* The load is the last external load of the einvp_1 tables in three_state.lib. Their cell_rise index there is 12.09784771 fF
* with Z's rise_capacitance of 2.903159064 fF, and their cell_fall index is 11.90215229 fF with its fall_capacitance of 2.707463642 fF.
* A second run loads Z with 12 fF, close to either index, which counts Z's own capacitance twice.
.lib '$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice' tt
.include 'extracted/sky130_fd_sc_hd__einvp_1.spice'
.temp 25

xcell a te vgnd vnb vpb vpwr z sky130_fd_sc_hd__einvp_1
vpwr vpwr 0 1.8
vpb vpb 0 1.8
vgnd vgnd 0 0
vnb vnb 0 0
vte te 0 1.8
va a 0 pwl(0 0 100p 0 188.5548p 1.8 3100p 1.8 3188.5548p 0)
cload z 0 9.194688647f

.control
option reltol=1e-5 abstol=1e-12 gmin=1e-15
tran 0.1p 6.5n 0 0.5p

* A rises, Z falls; A falls, Z rises
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(z) val=0.9 fall=1
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(z) val=0.9 rise=1
meas tran fall_transition trig v(z) val=1.44 fall=1 targ v(z) val=0.36 fall=1
meas tran rise_transition trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1
meas tran z_end find v(z) at=6.5n
meas tran z_mid find v(z) at=3.1n

* Z's capacitance counted twice
alter cload = 12f
tran 0.1p 6.5n 0 0.5p
meas tran twice_fall_delay trig v(a) val=0.9 rise=1 targ v(z) val=0.9 fall=1
meas tran twice_rise_delay trig v(a) val=0.9 fall=1 targ v(z) val=0.9 rise=1
.endc
.end
