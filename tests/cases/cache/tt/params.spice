* Typical parameters
.param vth_n=0.45 vth_p=-0.45
.include "../nested/mobility.spice"
