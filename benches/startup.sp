* startup: bias start-up and signed step gain after a supply ramp
.include cells/ina.spice

* RAMPED AMPLIFIER
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref refs 0 0.7
rref refs ref 100
vinp inps 0 pwl(0 0.5 {ramp + 1m} 0.5 {ramp + 1m + 1u} 0.51)
vinn inns 0 pwl(0 0.5 {ramp + 1m} 0.5 {ramp + 1m + 1u} 0.49)
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns 0 0
rsdn sdns sdn 1k
vservo servos 0 0
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

* FORCED-ON COPY
* Same circuit on a steady supply, with its bias node set near the running state before the first solve.
vddf vddf 0 {vdd}
vreff refsf 0 0.7
rreff refsf reff 100
vinpf inpf 0 0.5
vinnf innf 0 0.5
vsdnf sdnsf 0 0
rsdnf sdnsf sdnf 1k
vservof servosf 0 0
rservof servosf servof 1k
xforced vddf 0 inpf innf reff outf sdnf servof ina
clf outf 0 10p
rlf outf 0 1meg
.nodeset v(xforced.xamp.vbn)=0.75

.tran 1u {ramp + 1.5m} 0 5u
.meas tran out_before avg v(out) from={ramp + 0.9m} to={ramp + 1m}
.meas tran ref_before avg v(ref) from={ramp + 0.9m} to={ramp + 1m}
.meas tran inp_before avg v(inp) from={ramp + 0.9m} to={ramp + 1m}
.meas tran inn_before avg v(inn) from={ramp + 0.9m} to={ramp + 1m}
.meas tran out_after avg v(out) from={ramp + 1.4m} to={ramp + 1.5m}
.meas tran ref_after avg v(ref) from={ramp + 1.4m} to={ramp + 1.5m}
.meas tran inp_after avg v(inp) from={ramp + 1.4m} to={ramp + 1.5m}
.meas tran inn_after avg v(inn) from={ramp + 1.4m} to={ramp + 1.5m}
.meas tran gain param='((out_after - ref_after) - (out_before - ref_before)) / ((inp_after - inn_after) - (inp_before - inn_before))'

* BIAS READOUT
.meas tran rref_top avg v(xdut.xamp.xbias.rref_top) from={ramp + 0.9m} to={ramp + 1m}
.meas tran rref_bot avg v(xdut.xamp.xbias.rref_bot) from={ramp + 0.9m} to={ramp + 1m}
.meas tran forced_top avg v(xforced.xamp.xbias.rref_top) from={ramp + 0.9m} to={ramp + 1m}
.meas tran forced_bot avg v(xforced.xamp.xbias.rref_bot) from={ramp + 0.9m} to={ramp + 1m}
.meas tran leg_top avg v(xdut.xamp.xbias.leg_top) from={ramp + 0.9m} to={ramp + 1m}
.meas tran leg_bot avg v(xdut.xamp.xbias.leg_bot) from={ramp + 0.9m} to={ramp + 1m}
.meas tran bias_ratio param='(rref_top - rref_bot) / (forced_top - forced_bot)'
* The reference resistor is 13 units and the leg holds one.
.meas tran leg_ratio param='13 * (leg_top - leg_bot) / (rref_top - rref_bot)'
.end
