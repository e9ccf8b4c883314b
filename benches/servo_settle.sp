* servo_settle: recovery of OUT to REF after a DC step, an input overload and a shutdown, servo on
.include cells/ina.spice
.option gmin=1e-16

* EVENTS
* Case 1 steps the difference from 0 to 50 mV, case 2 drives the inputs 1 V apart for 10 ms from a zero
* difference, and case 3 holds 50 mV while SDN is high for 100 ms. Each run starts from the servo's
* equilibrium before the event.
.param t_event=10m t_pop=10m t_sleep=100m
.param d_before={case == 3 ? 50m : 0}
.param d_during={case == 1 ? 50m : (case == 2 ? 1 : d_before)}
.param d_after={case == 2 ? 0 : d_during}
.param sdn_during={case == 3 ? vdd : 0}

vss vss 0 0
vdd vdd vss {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 pwl(0 {vcm + d_before / 2} {t_event} {vcm + d_before / 2} {t_event + 1u} {vcm + d_during / 2}
+ {t_event + t_pop} {vcm + d_during / 2} {t_event + t_pop + 1u} {vcm + d_after / 2})
vinn inns 0 pwl(0 {vcm - d_before / 2} {t_event} {vcm - d_before / 2} {t_event + 1u} {vcm - d_during / 2}
+ {t_event + t_pop} {vcm - d_during / 2} {t_event + t_pop + 1u} {vcm - d_after / 2})
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns vss pwl(0 0 {t_event} 0 {t_event + 1u} {sdn_during} {t_event + t_sleep} {sdn_during}
+ {t_event + t_sleep + 1u} 0)
rsdn sdns sdn 1k
vservo servos vss {vdd}
rservo servos servo 1k
xdut vdd vss inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
save inps inns sdns out ref xdut.xamp.xservo.x
* The 50 mV step takes about 5 s to settle at ss_cold_lowbias, so the run lasts twice that.
tran 100u 10 0 1m
set wr_singlescale
wrdata settle.txt v(inps,inns) v(sdns) v(out,ref) v(xdut.xamp.xservo.x)
.endc
.end
