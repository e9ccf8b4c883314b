* shutdown_op: supply and pin currents with SDN high, from the operating point
.include cells/ina.spice

* AMPLIFIER
* Shut down throughout, with OUT held at the reference level as another driver on a shared line would hold
* it. Each pin has its own source, so each current is read where it enters the chip.
vdd vdd 0 {vdd}
vref ref 0 0.7
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vout out 0 0.7
vsdn sdn 0 {vdd}
vservo servo 0 0
xdut vdd 0 inp inn ref out sdn servo ina

.control
op
let idd_na = -i(vdd) * 1e9
let iinp_na = abs(i(vinp)) * 1e9
let iinn_na = abs(i(vinn)) * 1e9
let iref_na = abs(i(vref)) * 1e9
let iout_na = abs(i(vout)) * 1e9
let ipin_na = max(max(iinp_na, iinn_na), max(iref_na, iout_na))
echo "idd_na = $&idd_na"
echo "iinp_na = $&iinp_na"
echo "iinn_na = $&iinn_na"
echo "iref_na = $&iref_na"
echo "iout_na = $&iout_na"
echo "ipin_na = $&ipin_na"
.endc
.end
