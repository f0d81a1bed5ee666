* Typical mobility
.param kp_n=110u kp_p=45u
