* fit_gm: transconductance of each input port with the core's outputs held at their operating point
.include header.spice
.include cells.spice
.param vcm=@VCM@ ramp=@RAMP@

vdd vdd 0 {vdd}
vref ref 0 @VREF@
vcommon cm 0 {vcm}
vsdn sdn 0 0
xbias vdd 0 vbp vbpc vbn vbnc sdn sdnb ina_bias
xcore vdd 0 inp inn fb ref ref gp gn vbp vbpc vbn vbnc vcp vcn ina_core
xout vdd 0 gp gn out vbp vbn vcp vcn sdn sdnb ina_out

* RAMPS
* Slow ramps, up and down, so that each sweep averages out the charging currents. A DC sweep of this circuit
* falls back to gmin stepping at every point and takes minutes. Port 1, port 2 and the output stage are
* swept in turn, then both ports together, as in the loop, where the fold carries almost no signal.
* INN mirrors INP about the common mode, so V(INP, INN) is twice vdiff.
vdiff inp cm pwl(0 0 {ramp} -20m {3*ramp} 20m {5*ramp} -20m {6*ramp} 0
+ {18*ramp} 0 {19*ramp} -20m {21*ramp} 20m {23*ramp} -20m)
ehalf cm inn inp cm 1
vfb fb 0 pwl(0 @VFB@ {6*ramp} @VFB@ {7*ramp} {@VFB@-40m} {9*ramp} {@VFB@+40m} {11*ramp} {@VFB@-40m} {12*ramp} @VFB@
+ {18*ramp} @VFB@ {19*ramp} {@VFB@-40m} {21*ramp} {@VFB@+40m} {23*ramp} {@VFB@-40m})

* HELD NODES
* GP and GN move together in the amplifier, so vmove shifts both to read the output devices' gm.
vmove move 0 pwl(0 0 {12*ramp} 0 {13*ramp} -2m {15*ramp} 2m {17*ramp} -2m)
vgp gp move @VGP@
vgn gn move @VGN@
vout out 0 @VOUT@

.control
set filetype=ascii
tran @STEP@ @STOP@ 0 @STEP@
let port1 = v(inp, inn)
let port2 = v(fb, ref)
let core_current = i(vgp) + i(vgn)
let out_current = i(vout)
wrdata ramps.txt port1 port2 v(move) core_current out_current
.endc
.end
