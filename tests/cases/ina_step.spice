* Second-order stand-in for the step bench. OUT - REF is {gain} times the input difference through a series
* RLC low-pass at 50 kHz, damped by {damping_rise} until 0.15 ms and by {damping_fall} after it, so the
* bench's rising and falling edges see different overshoots.
.param inductance = 1m
.param capacitance = {1 / (inductance * (6.283185307179586 * 50k) ** 2)}
.subckt ina VDD VSS INP INN REF OUT SDN SERVO
bdrive drive 0 v = {gain} * (v(INP) - v(INN))
rrise drive rise_l {2 * damping_rise * sqrt(inductance / capacitance)}
lrise rise_l rise {inductance}
crise rise 0 {capacitance}
rfall drive fall_l {2 * damping_fall * sqrt(inductance / capacitance)}
lfall fall_l fall {inductance}
cfall fall 0 {capacitance}
bout OUT REF v = time < 0.15m ? v(rise) : v(fall)
.ends ina
