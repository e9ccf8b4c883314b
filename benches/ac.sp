* ac: closed-loop gain and bandwidth
.include cells/ina.spice

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm} ac 0.5
vinn inns 0 {vcm} ac -0.5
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
ac dec 20 1 1meg
let diff = v(out) - v(ref)
let real_part = real(diff)
let magnitude = mag(diff)
meas ac gain_100hz find real_part at=100
meas ac gain_1hz find magnitude at=1
let corner_level = gain_1hz / sqrt(2)
meas ac bw when magnitude=corner_level fall=1
let bw_khz = bw / 1000
let gain = gain_100hz
echo "gain = $&gain"
echo "bw_khz = $&bw_khz"

* CURVE
let phase_deg = cph(diff) * 180 / pi
set wr_singlescale
set wr_vecnames
wrdata gain_curve.txt magnitude phase_deg
.endc
.end
