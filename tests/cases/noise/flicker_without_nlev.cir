* a flicker model that leaves NLEV to the simulator
V1 d 0 1
V2 g 0 1
M1 d g 0 0 n1 W=1u L=1u
.model n1 nmos level=1 kp=100u vto=0.5 kf=1e-28
