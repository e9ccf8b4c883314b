* checks_model: bandwidth and input-referred noise of the Verilog-A model with the divider
.include header.spice
.include cells.spice
.include @ROOT@/model/ina_model.spice
.include ina_dda.model
.param vcm=@VCM@

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100 noisy=0
vinp inps 0 {vcm} ac 1
vinn inns 0 {vcm}
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
vsdn sdn 0 0
xmodel vdd 0 inp inn ref out sdn ina_model
cl out 0 10p
rl out 0 1meg

.control
pre_osdi ina_dda.osdi
set numdgt=12
ac dec 20 1 1meg
let magnitude = mag(v(out) - v(ref))
meas ac gain_1hz find magnitude at=1
let corner_level = gain_1hz / sqrt(2)
meas ac bw when magnitude=corner_level fall=1
let fit_bw_khz = bw / 1000
print fit_bw_khz
noise v(out,ref) vinp dec 20 0.5 500 1
setplot noise2
let fit_noise_uvrms = inoise_total * 1e6
print fit_noise_uvrms
.endc
.end
