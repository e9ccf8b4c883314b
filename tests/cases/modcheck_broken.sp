* model check case, a device on a model that does not exist
vdd d 0 1
vg g 0 0.8
m1 d g 0 0 nowhere w=1u l=1u
.model nmodel nmos level=54 version=4.5 pclm=1.3

.control
op
let worst_margin_mv = v(d) * 1000
echo "worst_margin_mv = $&worst_margin_mv"
.endc
.end
