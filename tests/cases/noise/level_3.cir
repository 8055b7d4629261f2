* a level 3 MOSFET
V1 d 0 1
V2 g 0 1
M1 d g 0 0 n3 W=1u L=1u
.model n3 nmos level=3 kp=100u vto=0.5
