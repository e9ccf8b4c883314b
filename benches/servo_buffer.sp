* servo_buffer: closed-loop response of the servo's buffer from the integrator node to its output
.include cells/ina.spice

.option gmin=1e-16

vdd vdd 0 {vdd}
vref refs 0 0.7 ac 1
rref refs ref 100
vinp inps 0 {vcm + diff / 2}
vinn inns 0 {vcm - diff / 2}
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns 0 0
rsdn sdns sdn 1k
vservo servos 0 {vdd}
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
* REF carries the integrator node with it through the 100 pF, so the ratio of the buffer's output to its
* input is the follower's closed-loop response. Its peak sets the phase margin.
op
ac dec 40 10k 100meg
let follow = mag(v(xdut.xamp.xservo.vs) / v(xdut.xamp.xservo.x))
meas ac peak max follow
let buffer_peaking = peak
echo "buffer_peaking = $&buffer_peaking"
.endc
.end
