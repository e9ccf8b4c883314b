* Stand-in for the servo benches. OUT - REF is {gain} times the input difference through a first-order
* high-pass at {corner_hz}, plus {offset} V, plus {supply} times VDD - VSS, {ground} times VSS and {common}
* times the pins' common mode away from {vcm}. The input difference is taken across {rnoise} Ohm, whose noise
* is the only noise in the stand-in. The buffer's nodes x and vs follow REF, vs through a series RLC low-pass of quality {quality} at 1 MHz. The servo draws
* 255 uA from VSERVO.
.param inductance = 1m
.param capacitance = {1 / (inductance * (6.283185307179586 * 1meg) ** 2)}

.subckt ina VDD VSS INP INN REF OUT SDN SERVO
xamp VDD VSS INP INN REF OUT OUT SDN SERVO VDD ina_amp
.ends ina

.subckt ina_amp VDD VSS INP INN REF OUT DRIVE SDN SERVO VSERVO
rnoise INP sense {rnoise}
edrive amplified REF sense INN {gain}
chp amplified hp {1 / (6.283185307179586 * corner_hz * 1meg)}
rhp hp REF 1meg noisy=0
bout OUT REF v = v(hp, REF) + {offset} + {supply} * v(VDD, VSS) + {ground} * v(VSS)
+ + {common} * ((v(INP) + v(INN)) / 2 - {vcm})
xservo VSERVO VSS REF ina_servo
.ends ina_amp

.subckt ina_servo VDD VSS REF
ex x 0 REF 0 1
rbuffer x buffer_l {sqrt(inductance / capacitance) / quality} noisy=0
lbuffer buffer_l vs {inductance}
cbuffer vs 0 {capacitance}
iservo VDD VSS 255u
.ends ina_servo
