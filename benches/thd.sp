* thd: distortion for 50 mVpp differential at 200 Hz
.include cells/ina.spice
.options reltol=1e-5

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 sin({vcm} 12.5m 200)
vinn inns 0 sin({vcm} -12.5m 200)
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
save inp inn out ref
* Two periods settle, the last four are analysed. The step is period / 2000, and one ten times finer moves
* the THD by under 0.01 dB at every corner.
tran 1u 30m 0 2.5u
wrdata wave.txt v(inp,inn) v(out,ref)
.endc
.end
