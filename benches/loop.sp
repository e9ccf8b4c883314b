* loop: loop gain and phase margin by Tian's method
.include cells/ina.spice

vdd vdd 0 {vdd}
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
xdut vdd 0 inp inn ref out drive sdn servo vdd ina_amp
vprobe drive out dc 0 ac 1
iprobe 0 drive dc 0 ac 0
cl out 0 10p
rl out 0 1meg

.control
ac dec 40 10 100meg
let i_volt = i(vprobe)
let v_volt = v(drive)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100meg
let i_curr = i(vprobe)
let v_curr = v(drive)
let loop_gain = -1 / (1 - 1 / (2 * (ac1.i_volt * v_curr - ac1.v_volt * i_curr) + ac1.v_volt + i_curr))
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac crossover when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase when loop_mag=1 fall=1
meas ac loop_gain_200hz find loop_mag at=200
let pm_deg = 180 + phase_at_crossover
let crossover_khz = crossover / 1000
let loop_gain_200hz_db = 20 * log10(loop_gain_200hz)
echo "pm_deg = $&pm_deg"
echo "crossover_khz = $&crossover_khz"
echo "loop_gain_200hz_db = $&loop_gain_200hz_db"
.endc
.end
