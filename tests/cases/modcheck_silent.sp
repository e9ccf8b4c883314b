* model check case, a run that prints no figure
vdd d 0 1
vg g 0 0.8
m1 d g 0 0 nmodel w=1u l=1u
.model nmodel nmos level=54 version=4.5 pclm=1.3

.control
op
.endc
.end
