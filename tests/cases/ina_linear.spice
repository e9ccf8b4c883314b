.subckt ina VDD VSS INP INN REF OUT SDN SERVO
bout OUT REF v = 10 * (v(INP) - v(INN)) + {leak} * ((v(INP) + v(INN)) / 2 - {vcm})
.ends ina
