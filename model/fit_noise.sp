* fit_noise: input-referred noise of the blocks, closed by a noiseless divider
.include header.spice
.include cells.spice
.param vcm=@VCM@

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100 noisy=0
vinp inps 0 {vcm} ac 1
vinn inns 0 {vcm}
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
vsdn sdn 0 0
xbias vdd 0 vbp vbpc vbn vbnc sdn sdnb ina_bias
xcore vdd 0 inp inn fb ref ref gp gn vbp vbpc vbn vbnc vcp vcn ina_core
xout vdd 0 gp gn out vbp vbn vcp vcn sdn sdnb ina_out
cl out 0 10p
rl out 0 1meg noisy=0

* NOISELESS DIVIDER
* The kit's units at this corner, so the loop and its load are as in the amplifier. The model adds the
* divider's own noise back through the kit's divider.
rtop out fb @RTOP@ noisy=0
rbottom fb ref @RBOTTOM@ noisy=0

.control
set filetype=ascii
noise v(out,ref) vinp dec 20 0.5 20k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
