* fit_loop: closed-loop operating point, open-loop gain and output swing of the blocks
.include header.spice
.include cells.spice
.param vcm=@VCM@

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100
vinp inps 0 dc {vcm} ac 0 pwl(0 {vcm} 1m {vcm} 11m {vcm+0.15} 31m {vcm-0.15})
vinn inns 0 dc {vcm} ac 0
rinp inps inp 1k
rinn inns inn 1k
vsdn sdn 0 0
xbias vdd 0 vbp vbpc vbn vbnc sdn sdnb ina_bias
xcore vdd 0 inp inn fb foot foot gp gn vbp vbpc vbn vbnc vcp vcn ina_core
xout vdd 0 gp gn drive vbp vbn vcp vcn sdn sdnb ina_out
vinject drive out dc 0 ac 1
xdiv out fb foot ref 0 sdnb ina_div
cl out 0 10p
rl out 0 1meg

* DIVIDER ALONE
* A second divider, biased as the loop holds the first, gives the unit resistance for the noise fit.
vtop dtop 0 0.8
vbottom dbottom 0 0.7
xdtest dtop dtap dfoot dbottom 0 sdnb ina_div

.control
set numdgt=12
set filetype=ascii
op
let fit_vgp = v(gp)
let fit_vgn = v(gn)
let fit_vfb = v(fb)
let fit_vout = v(out)
let fit_vref = v(ref)
let fit_idd = -i(vdd)
let fit_divider_ohm = 0.1 / -i(vtop)
let fit_divider_ratio = (v(dtap) - v(dfoot)) / (0.8 - v(dfoot))
print fit_vgp
print fit_vgn
print fit_vfb
print fit_vout
print fit_vref
print fit_idd
print fit_divider_ohm
print fit_divider_ratio

* The rest is read at the fit's common mode only.
let full = @FULL@
if full

* OPEN-LOOP GAIN
* Voltage injection between the output stage and the load, whose impedance is far above the output's. The
* loop gain over the divider ratio is the open-loop gain, with the pole of the divider on pair B's gates.
ac dec 20 1 1meg
let loop_gain = -v(drive) / v(out)
wrdata loop_gain.txt real(loop_gain) imag(loop_gain)

* INPUT CAPACITANCE
* The input current at 1 kHz, with the loop closed, for a differential and then a common-mode drive.
alter @vinject[acmag] = 0
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 1k 1k
let fit_differential_current = imag(-i(vinp))
let fit_differential_inp = real(v(inp))
let fit_differential_inn = real(v(inn))
print fit_differential_current
print fit_differential_inp
print fit_differential_inn
alter @vinn[acphase] = 0
ac lin 1 1k 1k
let fit_common_current = imag(-i(vinp))
let fit_common_inp = real(v(inp))
let fit_common_inn = real(v(inn))
print fit_common_current
print fit_common_inp
print fit_common_inn

* OUTPUT SWING
* A slow ramp drives the output into both rails. A DC sweep falls back to gmin stepping near the rails.
tran 20u 31m 0 20u
let fit_swing_high = vecmax(v(out))
let fit_swing_low = vecmin(v(out))
print fit_swing_high
print fit_swing_low
end
.endc
.end
