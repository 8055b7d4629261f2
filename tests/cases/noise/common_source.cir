* common-source amplifier at 300 K
vdd supply 0 dc 1.8
vg gate 0 dc 0.8 ac 1
rd supply drain 50k
m1 drain gate 0 0 nch w=1u l=1u
cgd gate drain 5f
cl drain 0 100f

* tox sets Cox Leff^2 = 8.6e-15 F for Cox = 3.9 eps0 / tox
.model nch nmos level=1 kp=200u vto=0.5 lambda=0.05 kf=1e-28 af=1 nlev=0 tox=4.015271219e-9
.temp 26.85
.option tnom=26.85
.end
