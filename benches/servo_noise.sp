* servo_noise: input-referred noise from 0.5 to 500 Hz with the servo on
.include cells/ina.spice

.option gmin=1e-16

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100 noisy=0
vinp inps 0 {vcm + diff / 2} ac 1
vinn inns 0 {vcm - diff / 2}
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
vsdn sdns 0 0
rsdn sdns sdn 1k
vservo servos 0 {vdd}
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
* The servo lowers the gain near the band's lower edge, so the output noise is referred by the 100 Hz gain
* instead of the gain at each frequency.
ac lin 1 100 100
let gain_100hz = mag(v(out) - v(ref))
noise v(out,ref) vinp dec 20 0.5 500 1
setplot noise2
let vn_uvrms = onoise_total / ac1.gain_100hz * 1e6
echo "gain_100hz = $&ac1.gain_100hz"
echo "vn_uvrms = $&vn_uvrms"
print all

* CURVE
setplot noise1
let vn_density = onoise_spectrum / ac1.gain_100hz
set wr_singlescale
set wr_vecnames
wrdata servo_noise_curve.txt vn_density
.endc
.end
