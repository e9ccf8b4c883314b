* psrr: input-referred supply rejection at 50 Hz and 1 kHz
.include cells/ina.spice

vdd vdd 0 {vdd} ac 1
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm}
vinn inns 0 {vcm}
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns 0 0
rsdn sdns sdn 1k
xdut vdd 0 inp inn ref out sdn ina
cl out 0 10p
rl out 0 1meg

.control
* The supply gain is referred to the input by the closed-loop differential gain at 100 Hz, taken first
* with the supply held and 1 V differential on the inputs (plot ac1).
alter @vdd[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 100 100
let differential_gain = mag(v(out) - v(ref)) / mag(v(inp) - v(inn))
echo "differential_gain_100hz = $&differential_gain"

* Then 1 V on the supply, with the inputs held: OUT - REF per volt on VDD.
alter @vdd[acmag] = 1
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
ac lin 1 50 50
let psrr_50hz_db = 20 * log10(ac1.differential_gain / mag(v(out) - v(ref)))
echo "psrr_50hz_db = $&psrr_50hz_db"
ac lin 1 1k 1k
let psrr_1khz_db = 20 * log10(ac1.differential_gain / mag(v(out) - v(ref)))
echo "psrr_1khz_db = $&psrr_1khz_db"

* CURVE
ac dec 10 1 100k
let psrr_curve_db = 20 * log10(ac1.differential_gain / mag(v(out) - v(ref)))
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_curve_db
.endc
.end
