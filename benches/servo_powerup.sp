* servo_powerup: recovery of OUT to REF after the supply ramps up with SERVO high and a DC difference applied
.include cells/ina.spice
.option gmin=1e-16

* EVENT
* VDD ramps from 0 in 1 ms. REF and the inputs, with the DC difference diff between them, are present from the
* start, and SERVO and SDN follow VDD and VSS as the pins of a board would. The integrator node starts at
* VSS, as after a long power-down.
.param t_ramp=1m

vss vss 0 0
vdd vdd vss pwl(0 0 {t_ramp} {vdd})
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm + diff / 2}
vinn inns 0 {vcm - diff / 2}
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns vss 0
rsdn sdns sdn 1k
rservo vdd servo 1k
xdut vdd vss inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg
.ic v(xdut.xamp.xservo.x)=0

.control
* Few nodes are kept, and the step is coarse once the supply has settled: the ramp and the amplifier's
* start-up take a few ms, and the servo's own time constant is about 0.5 s.
save vdd sdns out ref xdut.xamp.xservo.x
tran 100u 1.5 0 2m
* The supply is the event, in the column where servo_settle writes the input difference, so that
* scripts/servo_records.py settle times the recovery from the end of the ramp.
set wr_singlescale
wrdata settle.txt v(vdd) v(sdns) v(out,ref) v(xdut.xamp.xservo.x)
.endc
.end
