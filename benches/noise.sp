* noise: input-referred noise from 0.5 to 500 Hz
.include cells/ina.spice

vdd vdd 0 {vdd}
vref refs 0 0.7
rref refs ref 100 noisy=0
vinp inps 0 {vcm} ac 1
vinn inns 0 {vcm}
rinp inps inp 1k noisy=0
rinn inns inn 1k noisy=0
vsdn sdns 0 0
rsdn sdns sdn 1k
vservo servos 0 0
rservo servos servo 1k
xdut vdd 0 inp inn ref out sdn servo ina
cl out 0 10p
rl out 0 1meg

.control
* The summary argument keeps each device's integrated share in the noise2 plot, printed below.
noise v(out,ref) vinp dec 20 0.5 500 1
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
print all

* CURVES
* The wide sweep runs after the figure is printed, so it cannot move vn_uvrms.
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_curve.txt inoise_spectrum
noise v(out,ref) vinp dec 10 0.5 100k
setplot noise3
wrdata noise_wide_curve.txt inoise_spectrum
.endc
.end
