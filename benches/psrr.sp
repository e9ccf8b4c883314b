* psrr: input-referred rejection of VDD and of the chip's VSS at 50 Hz and 1 kHz
.include cells/ina.spice

* The chip's VSS sits on its own source and the supply between VDD and VSS, so that both rails can move
* against the outside ground (node 0). REF, the input bias and the load return to node 0. SDN is driven
* from the chip's own logic, so it follows VSS. The inputs are fed through 1 MOhm each, as dry electrodes
* are, so that a rail coupling more to one input than to the other shows as a difference.
vss vss 0 0
vdd vdd vss {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm}
vinn inns 0 {vcm}
rinp inps inp 1meg
rinn inns inn 1meg
vsdn sdns vss 0
rsdn sdns sdn 1k
vservo servos vss 0
rservo servos servo 1k
xdut vdd vss inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
* Each rail is referred to the input by the closed-loop differential gain at the same frequency, with 1 V
* differential on the inputs and both rails held. Every analysis solves its own operating point, so each
* excitation gets one sweep of 50 Hz, 525 Hz and 1 kHz (ngspice gives a single point for lin 2). The sweeps
* are plots ac1 to ac6 in order.

* POINTS
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 3 50 1k
let gain = mag(v(out) - v(ref)) / mag(v(inp) - v(inn))
let gain_50hz = gain[0]
let gain_1khz = gain[2]
echo "differential_gain_50hz = $&gain_50hz"
echo "differential_gain_1khz = $&gain_1khz"

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 3 50 1k
let rail = mag(v(out) - v(ref))
let psrr_50hz_db = 20 * log10(ac1.gain[0] / rail[0])
let psrr_1khz_db = 20 * log10(ac1.gain[2] / rail[2])
echo "psrr_50hz_db = $&psrr_50hz_db"
echo "psrr_1khz_db = $&psrr_1khz_db"

alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac lin 3 50 1k
let rail = mag(v(out) - v(ref))
let psrr_vss_50hz_db = 20 * log10(ac1.gain[0] / rail[0])
let psrr_vss_1khz_db = 20 * log10(ac1.gain[2] / rail[2])
echo "psrr_vss_50hz_db = $&psrr_vss_50hz_db"
echo "psrr_vss_1khz_db = $&psrr_vss_1khz_db"

* CURVES
alter @vss[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
ac dec 10 1 100k
let gain = mag(v(out) - v(ref)) / mag(v(inp) - v(inn))

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1 100k
let rail = mag(v(out) - v(ref))

alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 10 1 100k
let psrr_vdd_curve_db = 20 * log10(ac4.gain / ac5.rail)
let psrr_vss_curve_db = 20 * log10(ac4.gain / mag(v(out) - v(ref)))
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_vdd_curve_db psrr_vss_curve_db
.endc
.end
