* offset: input offset after a supply ramp
.include cells/ina.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm}
vinn inns 0 {vcm}
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns 0 0
rsdn sdns sdn 1k
vservo servos 0 0
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
save out ref
tran 2u 3m 0 10u
let output_diff = v(out) - v(ref)
meas tran output_offset avg output_diff from=2.5m to=3m
let vos_mv = output_offset / 10 * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
