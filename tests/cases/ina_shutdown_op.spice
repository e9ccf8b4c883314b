* Stand-in for the shutdown_op bench. With SDN high, VDD draws {idd_off} and INP, INN, REF and OUT draw
* {iinp_off}, {iinn_off}, {iref_off} and {iout_off} to VSS. With SDN low, VDD draws {idd_on} and the pins
* draw nothing.
.subckt ina VDD VSS INP INN REF OUT SDN SERVO
bsupply VDD VSS i = v(SDN) > 0.9 ? {idd_off} : {idd_on}
binp INP VSS i = v(SDN) > 0.9 ? {iinp_off} : 0
binn INN VSS i = v(SDN) > 0.9 ? {iinn_off} : 0
bref REF VSS i = v(SDN) > 0.9 ? {iref_off} : 0
bout OUT VSS i = v(SDN) > 0.9 ? {iout_off} : 0
.ends ina
