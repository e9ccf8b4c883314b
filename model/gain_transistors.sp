* gain_transistors: closed-loop gain at 100 Hz of the whole amplifier
.include header.spice
.include cells.spice
.include @ROOT@/cells/ina.spice
.param vcm=@VCM@

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm} ac 0.5
vinn inns 0 {vcm} ac -0.5
rinp inps inp 1k
rinn inns inn 1k
vsdn sdn 0 0
vservo servo 0 0
xamp vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
set numdgt=12
ac lin 1 100 100
let fit_gain = real(v(out) - v(ref))
print fit_gain
.endc
.end
