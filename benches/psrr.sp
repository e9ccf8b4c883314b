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
* excitation gets one sweep, from which the curves are written too. 1 kHz lies on the sweep, and 50 Hz
* between its points at 39.8 and 50.1 Hz. The sweeps are plots ac1 to ac3 in order.
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 10 1 100k
let gain = mag(v(out) - v(ref)) / mag(v(inp) - v(inn))
meas ac gain_at_50hz find gain at=50
meas ac gain_at_1khz find gain at=1k
let differential_gain_50hz = gain_at_50hz
let differential_gain_1khz = gain_at_1khz
echo "differential_gain_50hz = $&differential_gain_50hz"
echo "differential_gain_1khz = $&differential_gain_1khz"

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1 100k
let psrr_vdd_curve_db = 20 * log10(ac1.gain / mag(v(out) - v(ref)))
meas ac vdd_at_50hz find psrr_vdd_curve_db at=50
meas ac vdd_at_1khz find psrr_vdd_curve_db at=1k
let psrr_50hz_db = vdd_at_50hz
let psrr_1khz_db = vdd_at_1khz
echo "psrr_50hz_db = $&psrr_50hz_db"
echo "psrr_1khz_db = $&psrr_1khz_db"

alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 10 1 100k
let psrr_vss_curve_db = 20 * log10(ac1.gain / mag(v(out) - v(ref)))
meas ac vss_at_50hz find psrr_vss_curve_db at=50
meas ac vss_at_1khz find psrr_vss_curve_db at=1k
let psrr_vss_50hz_db = vss_at_50hz
let psrr_vss_1khz_db = vss_at_1khz
echo "psrr_vss_50hz_db = $&psrr_vss_50hz_db"
echo "psrr_vss_1khz_db = $&psrr_vss_1khz_db"
set wr_singlescale
set wr_vecnames
let psrr_vdd_curve_db = ac2.psrr_vdd_curve_db
wrdata psrr_curve.txt psrr_vdd_curve_db psrr_vss_curve_db
.endc
.end
