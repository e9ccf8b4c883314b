* cmrr: common-mode rejection at 50 Hz
.include cells/ina.spice

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm} ac 0.5
vinn inns 0 {vcm} ac 0.5 180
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
* Each gain is taken over its own input, 1 V differential and 0.5 V common mode. Every analysis solves its
* own operating point, so the figure is read from the curves, whose 21st point lies at 50 Hz. They span
* whole decades, because ngspice stretches the step to end a sweep exactly on its stop frequency.
ac dec 10 0.5 500k
let differential_gain = mag(v(out) - v(ref)) / mag(v(inp) - v(inn))
alter @vinn[acphase] = 0
ac dec 10 0.5 500k
let common_gain = mag(v(out) - v(ref)) / mag((v(inp) + v(inn)) / 2)
let cmrr_curve_db = 20 * log10(ac1.differential_gain / common_gain)
meas ac cmrr_50hz find cmrr_curve_db at=50
let cmrr_db = cmrr_50hz
echo "cmrr_db = $&cmrr_db"
set wr_singlescale
set wr_vecnames
wrdata cmrr_curve.txt cmrr_curve_db
.endc
.end
