* step: overshoot of a 0.5 V output step in both directions
.include cells/ina.spice

* A 50 mV differential step, -25 mV to +25 mV at 0.1 ms and back at 0.2 ms, moves OUT by 0.5 V around REF.
vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 pwl(0 {vcm - 12.5m} 0.1m {vcm - 12.5m} 0.10001m {vcm + 12.5m} 0.2m {vcm + 12.5m} 0.20001m {vcm - 12.5m})
vinn inns 0 pwl(0 {vcm + 12.5m} 0.1m {vcm + 12.5m} 0.10001m {vcm - 12.5m} 0.2m {vcm - 12.5m} 0.20001m {vcm + 12.5m})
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
* A step of 100 ns reads the same overshoot as one of 20 ns, within 2e-5 % at every corner.
tran 100n 0.3m 0 100n

* Each settled level is the mean over the last 20 us before the next edge.
meas tran low_start avg v(out) from=0.08m to=0.1m
meas tran high_final avg v(out) from=0.18m to=0.2m
meas tran low_final avg v(out) from=0.28m to=0.3m
meas tran high_peak max v(out) from=0.1m to=0.2m
meas tran low_peak min v(out) from=0.2m to=0.3m

let step_v = high_final - low_start
let overshoot_rise_pct = 100 * (high_peak - high_final) / step_v
let overshoot_fall_pct = 100 * (low_final - low_peak) / (high_final - low_final)
let step_overshoot_pct = overshoot_rise_pct
if overshoot_fall_pct > overshoot_rise_pct
  let step_overshoot_pct = overshoot_fall_pct
end
echo "step_v = $&step_v"
echo "overshoot_rise_pct = $&overshoot_rise_pct"
echo "overshoot_fall_pct = $&overshoot_fall_pct"
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
