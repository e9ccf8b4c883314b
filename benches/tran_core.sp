* tran_core: signed gain for 50 mVpp differential at 100 Hz around the drawn core
.include cells/ina_bias.spice
.include cells/ina_out.spice
.include cells/ina_div.spice
.include cells/ina_servo.spice
.include cells/ina.spice

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 sin({vcm} 12.5m 100)
vinn inns 0 sin({vcm} -12.5m 100)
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
save inp inn out ref
tran 10u 40m 0 10u
wrdata wave.txt v(inp,inn) v(out,ref)
.endc
.end
