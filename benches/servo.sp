* servo: DC-coupled inputs with a DC difference, servo on
.include cells/ina.spice

* A servo figure rests on picoampere currents, so gmin is taken far below them.
.option gmin=1e-16

* The chip's VSS sits on its own source, as in the psrr bench, so that both rails can move against the
* outside ground. SDN and SERVO follow VSS.
vss vss 0 0
vdd vdd vss {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 {vcm + diff / 2}
vinn inns 0 {vcm - diff / 2}
rinp inps inp 1k
rinn inns inn 1k
vsdn sdns vss 0
rsdn sdns sdn 1k
vservo servos vss {vdd}
rservo servos servo 1k
vservo_supply vdd vdd_servo 0
xdut vdd vss inp inn ref out out sdn servo vdd_servo ina_amp
cl out 0 10p
rl out 0 1meg

.control
op
let offset_mv = (v(out) - v(ref)) * 1000
let idd_ua = -i(vdd) * 1e6
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"

let iservo_ua = i(vservo_supply) * 1e6
echo "iservo_ua = $&iservo_ua"

* HIGH-PASS RESPONSE
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac dec 20 1m 10k
let diff_out = v(out) - v(ref)
let real_part = real(diff_out)
let magnitude = mag(diff_out)
meas ac gain_100hz find real_part at=100
meas ac gain_mag find magnitude at=100
let gain = gain_100hz
echo "gain = $&gain"

* A meas that finds no crossing would void every figure of the run, so the corner is interpolated by hand
* between the last point below the level and the next. The response rises through the corner. A response
* already above the level at 1 mHz belongs to a servo that has left its range and passes DC, and its corner
* is printed as 0.
let corner_level = gain_mag / sqrt(2)
let below = magnitude lt corner_level
let crossing = mean(below) * length(below)
if crossing lt 0.5
  let corner_hz = 0
  echo "corner_hz = $&corner_hz"
end
if crossing gt 0.5
  if crossing lt length(below) - 0.5
    let upper = crossing
    let lower = upper - 1
    let frequency_lower = real(frequency[lower])
    let frequency_upper = real(frequency[upper])
    let magnitude_lower = magnitude[lower]
    let magnitude_upper = magnitude[upper]
    let corner_hz = frequency_lower + (corner_level - magnitude_lower) * (frequency_upper - frequency_lower) / (magnitude_upper - magnitude_lower)
    echo "corner_hz = $&corner_hz"
  end
end
let response_db = db(magnitude)
set wr_singlescale
set wr_vecnames
wrdata servo_curve.txt response_db

* RAIL AND COMMON-MODE REJECTION
* Each rail, and then the common mode of both pins, is referred by the differential gain at the same
* frequency, as in the psrr bench. The gain comes from the high-pass sweep, on which 1 kHz lies and 50 Hz
* falls between two points a twentieth of a decade apart. Each excitation gets one sweep of 50 Hz, 525 Hz
* and 1 kHz, because ngspice gives a single point for lin 2.
let pin_gain = magnitude / mag(v(inp) - v(inn))
meas ac gain_50hz find pin_gain at=50
meas ac gain_1khz find pin_gain at=1k
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 3 50 1k
let rail = mag(v(out) - v(ref))
let psrr_50hz_db = 20 * log10(ac1.gain_50hz / rail[0])
let psrr_1khz_db = 20 * log10(ac1.gain_1khz / rail[2])
echo "psrr_50hz_db = $&psrr_50hz_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac lin 3 50 1k
let rail = mag(v(out) - v(ref))
let psrr_vss_50hz_db = 20 * log10(ac1.gain_50hz / rail[0])
let psrr_vss_1khz_db = 20 * log10(ac1.gain_1khz / rail[2])
echo "psrr_vss_50hz_db = $&psrr_vss_50hz_db"
echo "psrr_vss_1khz_db = $&psrr_vss_1khz_db"
alter @vss[acmag] = 0
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 0
ac lin 3 50 1k
let common_gain = mag(v(out) - v(ref)) / mag((v(inp) + v(inn)) / 2)
let cmrr_50hz_db = 20 * log10(ac1.gain_50hz / common_gain[0])
echo "cmrr_50hz_db = $&cmrr_50hz_db"
.endc
.end
