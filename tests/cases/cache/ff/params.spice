* Fast parameters
.param vth_n=0.40 vth_p=-0.40
.param kp_n=130u kp_p=55u
