* shutdown: supply current with SDN high, then the bias restart and signed step gain after a wake
.include cells/ina.spice
.param t_sleep=0.2m t_step=0.5m t_wake=12m

* AMPLIFIER
* On at first, shut down at t_sleep, a 10 mV differential step while shut down, woken at t_wake.
vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 pwl(0 {vcm} {t_step} {vcm} {t_step + 1u} {vcm + 5m})
vinn inns 0 pwl(0 {vcm} {t_step} {vcm} {t_step + 1u} {vcm - 5m})
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns 0 pwl(0 0 {t_sleep} 0 {t_sleep + 1u} {vdd} {t_wake} {vdd} {t_wake + 1u} 0)
rsdn sdns sdn 1k
vservo servos 0 0
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg
.nodeset v(xdut.xamp.vbn)=0.75

* FORCED-ON COPY
vddf vddf 0 {vdd}
vreff refsf 0 0.7
rreff refsf reff 100
vinpf inpf 0 {vcm}
vinnf innf 0 {vcm}
vsdnf sdnsf 0 0
rsdnf sdnsf sdnf 1k
vservof servosf 0 0
rservof servosf servof 1k
xforced vddf 0 inpf innf reff outf sdnf servof ina
clf outf 0 10p
rlf outf 0 1meg
.nodeset v(xforced.xamp.vbn)=0.75

.control
tran 1u 14m 0 5u

* SHUTDOWN CURRENT
* Read late in shutdown. At ff_hot_highbias the tail leakage charges the floating sources of the input
* pairs for about 8 ms. The settled pin currents come from the shutdown_op bench.
meas tran idd_sdn avg i(vdd) from=11m to=11.98m
meas tran out_sdn avg v(out) from=11m to=11.98m
let idd_sdn_na = -idd_sdn * 1e9
let out_sdn_mv = out_sdn * 1000
echo "idd_sdn_na = $&idd_sdn_na"
echo "out_sdn_mv = $&out_sdn_mv"

* WAKE GAIN
let diff_out = v(out) - v(ref)
let diff_in = v(inp) - v(inn)
meas tran out_before avg diff_out from=0.1m to=0.2m
meas tran in_before avg diff_in from=0.1m to=0.2m
meas tran out_wake avg diff_out from=12.9m to=13m
meas tran in_wake avg diff_in from=12.9m to=13m
meas tran out_final avg diff_out from=13.8m to=14m
meas tran in_final avg diff_in from=13.8m to=14m
let wake_gain = (out_wake - out_before) / (in_wake - in_before)
let final_gain = (out_final - out_before) / (in_final - in_before)
echo "wake_gain = $&wake_gain"
echo "final_gain = $&final_gain"

* WAKE TIME
* The last time after the wake that OUT - REF leaves a band of 1 % of the final step around its final value.
let band = abs(diff_out - out_final) - 0.01 * abs(out_final - out_before)
meas tran settled when band=0 cross=last from=12m
let wake_time_us = (settled - 12m) * 1e6
echo "wake_time_us = $&wake_time_us"

* BIAS AFTER THE WAKE
meas tran rref_top avg v(xdut.xamp.xbias.rref_top) from=12.9m to=13m
meas tran rref_bot avg v(xdut.xamp.xbias.rref_bot) from=12.9m to=13m
meas tran forced_top avg v(xforced.xamp.xbias.rref_top) from=12.9m to=13m
meas tran forced_bot avg v(xforced.xamp.xbias.rref_bot) from=12.9m to=13m
meas tran leg_top avg v(xdut.xamp.xbias.leg_top) from=12.9m to=13m
meas tran leg_bot avg v(xdut.xamp.xbias.leg_bot) from=12.9m to=13m
let wake_bias_ratio = (rref_top - rref_bot) / (forced_top - forced_bot)
* The reference resistor is 13 units and the leg holds one.
let wake_leg_ratio = 13 * (leg_top - leg_bot) / (rref_top - rref_bot)
echo "wake_bias_ratio = $&wake_bias_ratio"
echo "wake_leg_ratio = $&wake_leg_ratio"
.endc
.end
