* servo_thd: distortion for 5 mVpp differential at 200 Hz on top of a DC difference, servo on
.include cells/ina.spice
.options reltol=1e-5
.option gmin=1e-16

vss vss 0 0
vdd vdd vss {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 sin({vcm + diff / 2} 1.25m 200)
vinn inns 0 sin({vcm - diff / 2} -1.25m 200)
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns vss 0
rsdn sdns sdn 1k
vservo servos vss {vdd}
rservo servos servo 1k
xdut vdd vss inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
save inp inn out ref
* The run starts from the servo's equilibrium at the DC difference. Two periods settle and the last four
* are analysed. The 1 us step reads the THD of a 0.25 us step to 0.01 dB at tt, in a third of the time.
tran 1u 30m 0 1u
wrdata wave.txt v(inp,inn) v(out,ref)
.endc
.end
