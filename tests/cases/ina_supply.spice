* Linear stand-in for the psrr bench. OUT - REF is {gain} times the input difference, plus the supply's
* departure from {vdd} times {supply} flat and {supply_hp} through a first-order high-pass at {corner_hz}.
.subckt ina VDD VSS INP INN REF OUT SDN
chp VDD hp 1n
rhp hp VSS {1 / (6.283185307179586 * 1n * corner_hz)}
bout OUT REF v = {gain} * (v(INP) - v(INN)) + {supply} * (v(VDD) - {vdd}) + {supply_hp} * v(hp)
.ends ina
