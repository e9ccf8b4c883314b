* Linear stand-in for the psrr bench. OUT - REF is the sum of three terms:
* - the input difference times {gain}, through a first-order low-pass at {gain_pole_hz};
* - the supply's departure from {vdd}, v(VDD, VSS) - {vdd}, times {supply} flat and {supply_hp} through a
*   first-order high-pass at {corner_hz};
* - the chip's VSS against node 0, the outside ground, times {ground} flat and {ground_hp} through a
*   first-order high-pass at {corner_hz}.
* VSS moving with VDD leaves the supply term at zero, so each rail has its own term.
.subckt ina VDD VSS INP INN REF OUT SDN SERVO
bdiff dm 0 v = v(INP) - v(INN)
rlp dm lp {1 / (6.283185307179586 * 1n * gain_pole_hz)}
clp lp 0 1n
chp VDD hp 1n
rhp hp VSS {1 / (6.283185307179586 * 1n * corner_hz)}
chg VSS hg 1n
rhg hg 0 {1 / (6.283185307179586 * 1n * corner_hz)}
bout OUT REF v = {gain} * v(lp) + {supply} * (v(VDD, VSS) - {vdd}) + {supply_hp} * v(hp, VSS) +
+ {ground} * v(VSS) + {ground_hp} * v(hg)
.ends ina
