* Level 1 transistors
.model nch nmos level=1 vto={vth_n} kp={kp_n}
.model pch pmos level=1 vto={vth_p} kp={kp_p}
