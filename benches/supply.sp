* supply: supply current after a ramp, inputs at 0.5 V
.include cells/ina.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vref refs 0 0.7
rref refs ref 100
vinp inps 0 0.5
vinn inns 0 0.5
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
save vdd#branch
tran 2u 3m 0 10u
meas tran supply_current avg i(vdd) from=2.5m to=3m
let idd_ua = -supply_current * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
