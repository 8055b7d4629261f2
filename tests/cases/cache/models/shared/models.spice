* cache key case: device models
.model nfet nmos level=1 vto={0.45+vth_shift} kp={120u*mobility_factor}
.model pfet pmos level=1 vto={-0.45-vth_shift} kp={40u*mobility_factor}
