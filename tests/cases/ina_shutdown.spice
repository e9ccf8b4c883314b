* Stand-in for the shutdown bench. With SDN low, OUT - REF settles to {gain} times the input difference
* with time constant {tau}. With SDN high, the target is zero and VDD draws {idd_off}. The node mem charges
* towards 1 V while SDN is high, and scales the bias drop by 1 + {bias_shift} and sets the leg drop to
* {leg_share} of the bias drop.
.subckt ina VDD VSS INP INN REF OUT SDN SERVO
xamp VDD VSS INP INN REF OUT SDN standin_amp
.ends ina

.subckt standin_amp VDD VSS INP INN REF OUT SDN
bsupply VDD VSS i = v(SDN) > 0.9 ? {idd_off} : {idd_on}
btarget target VSS v = v(SDN) > 0.9 ? 0 : {gain} * (v(INP) - v(INN))
rsettle target settled {tau / 1n}
csettle settled VSS 1n
bout OUT VSS v = v(REF) + v(settled)
xbias VDD VSS SDN standin_bias
.ends standin_amp

.subckt standin_bias VDD VSS SDN
bmemory VSS mem i = v(SDN) > 0.9 ? 1u * (1 - v(mem)) : 0
cmemory mem VSS 1n
vbottom rref_bot VSS 0.6
brref rref_top rref_bot v = 0.13 * (1 + {bias_shift} * v(mem))
vleg leg_bot VSS 0.01
bleg leg_top leg_bot v = {leg_share} * 0.13 * (1 + {bias_shift} * v(mem)) * v(mem)
.ends standin_bias
